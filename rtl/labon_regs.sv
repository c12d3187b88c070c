// Register block on the reference clock
module labon_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [3:0] addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0] rdata,

  // values in use, for reads
  input  logic [2:0] band_now,
  input  logic [2:0] icp_now,
  input  logic [5:0] trim_i_now,
  input  logic [5:0] trim_q_now,
  input  logic [6:0] count_now,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       ready,

  // sticky status events
  input  logic       set_lol,
  input  logic       set_ref_lost,

  // control
  output logic       enable,
  output logic       restart,
  output logic       auto_relock,
  output logic       band_ovr,
  output logic       icp_ovr,
  output logic       trim_ovr,
  output logic [2:0] band_value,
  output logic [2:0] icp_value,
  output logic [5:0] trim_i_value,
  output logic [5:0] trim_q_value,
  output logic       m4,
  output logic [1:0] a,
  output logic       div_written,
  output logic       lol,
  output logic       ref_lost
);

  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] DIV    = 4'd1;
  localparam logic [3:0] BAND   = 4'd2;
  localparam logic [3:0] ICP    = 4'd3;
  localparam logic [3:0] TRIM_I = 4'd4;
  localparam logic [3:0] TRIM_Q = 4'd5;
  localparam logic [3:0] STATUS = 4'd6;
  localparam logic [3:0] COUNT  = 4'd7;

  // N = 4 (3 + m4) + a must stay at 16 or below, so m4 allows only a = 0
  logic div_ok;
  logic err;

  assign div_ok = !(wdata[2] && wdata[1:0] != 2'b00);

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable       <= 1'b1;
      restart      <= 1'b0;
      auto_relock  <= 1'b1;
      band_ovr     <= 1'b0;
      icp_ovr      <= 1'b0;
      trim_ovr     <= 1'b0;
      band_value   <= 3'd4;
      icp_value    <= 3'd3;
      trim_i_value <= 6'd32;
      trim_q_value <= 6'd32;
      m4           <= 1'b0;
      a            <= 2'd2;
      div_written  <= 1'b0;
      lol          <= 1'b0;
      ref_lost     <= 1'b0;
      err          <= 1'b0;
    end else begin
      restart     <= 1'b0;
      div_written <= 1'b0;

      if (we) begin
        case (addr)
          CTRL: begin
            enable      <= wdata[0];
            restart     <= wdata[1];
            auto_relock <= wdata[2];
            band_ovr    <= wdata[3];
            icp_ovr     <= wdata[4];
            trim_ovr    <= wdata[5];
          end
          DIV:
            if (div_ok) begin
              a           <= wdata[1:0];
              m4          <= wdata[2];
              div_written <= 1'b1;
            end
          BAND:    band_value   <= wdata[2:0];
          ICP:     icp_value    <= wdata[2:0];
          TRIM_I:  trim_i_value <= wdata[5:0];
          TRIM_Q:  trim_q_value <= wdata[5:0];
          default: ;
        endcase
      end

      // status: set wins over write-one-to-clear
      if (set_lol)
        lol <= 1'b1;
      else if (we && addr == STATUS && wdata[1])
        lol <= 1'b0;

      if (set_ref_lost)
        ref_lost <= 1'b1;
      else if (we && addr == STATUS && wdata[3])
        ref_lost <= 1'b0;

      if (we && addr == DIV && !div_ok)
        err <= 1'b1;
      else if (we && addr == STATUS && wdata[5])
        err <= 1'b0;
    end
  end

  // reads, one cycle after the address
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        CTRL:    rdata <= {2'b00, trim_ovr, icp_ovr, band_ovr, auto_relock, 1'b0, enable};
        DIV:     rdata <= {5'b00000, m4, a};
        BAND:    rdata <= {5'b00000, band_now};
        ICP:     rdata <= {5'b00000, icp_now};
        TRIM_I:  rdata <= {2'b00, trim_i_now};
        TRIM_Q:  rdata <= {2'b00, trim_q_now};
        STATUS:  rdata <= {2'b00, err, ready, ref_lost, cal_fail, lol, locked};
        COUNT:   rdata <= {1'b0, count_now};
        default: rdata <= '0;
      endcase
    end
  end

endmodule
