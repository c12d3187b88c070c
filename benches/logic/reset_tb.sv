// Reset test: unknown inputs in reset, random inputs after it, every output must be known
`timescale 1ns / 1ps

module labon_ctrl_reset_tb;

  localparam int SEED         = 20260417;
  localparam int AFTER_CYCLES = 1000;

  logic       clk_ref;
  logic       rst_n;
  logic       fb;
  logic       win_up;
  logic       win_dn;
  logic       dhi_i;
  logic       dhi_q;
  logic       reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;

  logic [7:0] reg_rdata;
  logic [2:0] band;
  logic       m4;
  logic [1:0] a;
  logic [2:0] icp;
  logic       hold;
  logic [3:0] hsel;
  logic       div_rst;
  logic [5:0] trim_i;
  logic [5:0] trim_q;
  logic       track;
  logic       bias_fast;
  logic       locked;
  logic       lol;
  logic       cal_fail;
  logic       ref_lost;
  logic       ready;

  labon_ctrl dut (.*);

  // every output, one flag each
  localparam int OUTPUTS = 17;
  logic [OUTPUTS-1:0] unknown;
  logic [OUTPUTS-1:0] ever_unknown;

  assign unknown = {
    $isunknown(reg_rdata), $isunknown(band), $isunknown(m4), $isunknown(a), $isunknown(icp),
    $isunknown(hold), $isunknown(hsel), $isunknown(div_rst), $isunknown(trim_i),
    $isunknown(trim_q), $isunknown(track), $isunknown(bias_fast), $isunknown(locked),
    $isunknown(lol), $isunknown(cal_fail), $isunknown(ref_lost), $isunknown(ready)
  };

  function automatic string output_name(int index);
    case (index)
      16: return "reg_rdata";
      15: return "band";
      14: return "m4";
      13: return "a";
      12: return "icp";
      11: return "hold";
      10: return "hsel";
      9:  return "div_rst";
      8:  return "trim_i";
      7:  return "trim_q";
      6:  return "track";
      5:  return "bias_fast";
      4:  return "locked";
      3:  return "lol";
      2:  return "cal_fail";
      1:  return "ref_lost";
      default: return "ready";
    endcase
  endfunction

  int seed = SEED;
  int samples = 0;
  int unknown_outputs = 0;
  bit checking = 0;

  task automatic sample();
    if (checking) begin
      ever_unknown |= unknown;
      samples++;
    end
  endtask

  // random inputs, held between clock edges
  task automatic drive_random();
    win_up    = $random(seed);
    win_dn    = $random(seed);
    dhi_i     = $random(seed);
    dhi_q     = $random(seed);
    reg_we    = ($random(seed) & 7) == 0;
    reg_addr  = $random(seed);
    reg_wdata = $random(seed);
  endtask

  initial begin
    ever_unknown = '0;

    // everything unknown, then reset asserted
    {clk_ref, fb, win_up, win_dn, dhi_i, dhi_q, reg_we, reg_addr, reg_wdata} = 'x;
    rst_n = 1'bx;
    #3 rst_n = 1'b0;
    #2 checking = 1;
    repeat (20) begin
      #7 sample();
    end

    // clocks start in reset with random inputs
    fork
      forever begin
        clk_ref = 1'b0;
        #10 clk_ref = 1'b1;
        #10;
      end
      forever begin
        fb = 1'b0;
        #(6 + ($urandom(seed) % 9)) fb = 1'b1;
        #(3 + ($urandom(seed) % 4));
      end
      forever begin
        @(negedge clk_ref);
        drive_random();
      end
      forever begin
        @(posedge clk_ref);
        #1 sample();
        #9 sample();
      end
    join_none

    repeat (12) @(posedge clk_ref);
    #4.3 rst_n = 1'b1;
    repeat (AFTER_CYCLES) @(posedge clk_ref);

    for (int i = 0; i < OUTPUTS; i++) begin
      if (ever_unknown[i]) begin
        $display("reset: output %s was X or Z", output_name(i));
        unknown_outputs++;
      end
    end
    $display("reset: %0d samples of %0d outputs", samples, OUTPUTS);
    $display("reset_x_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
