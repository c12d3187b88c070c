// Duty trim of one output.
// A 6-bit SAR from mid code 32 takes one bit a detector decision, and a high dhi (duty above
// 50 %) clears the bit on trial. Once done it tracks while active, one LSB toward the
// detector's side after two decisions in a row agree, so the duty holds as the die warms. A move
// that reverses the last one waits REVERSE_WAIT cycles from that move, so a code at balance
// toggles at 500 Hz at most, below the jitter band, while steady drift is followed at once.
module labon_trim #(
  parameter int REVERSE_WAIT = 50_000
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       active,
  input  logic       decide,
  input  logic       dhi,
  output logic [5:0] code,
  output logic       done
);

  localparam logic [5:0] MID       = 6'd32;
  localparam int         WAIT_BITS = $clog2(REVERSE_WAIT);

  logic                 searching;
  logic [2:0]           bit_index;
  logic                 last_dhi;
  logic                 last_valid;
  logic                 moved;
  logic                 moved_up;
  logic [WAIT_BITS-1:0] since_move;
  logic                 wait_done;
  logic                 reverse;

  assign wait_done = since_move == WAIT_BITS'(REVERSE_WAIT - 1);
  assign reverse   = moved && moved_up == dhi;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= MID;
      done       <= 1'b0;
      searching  <= 1'b0;
      bit_index  <= 3'd5;
      last_dhi   <= 1'b0;
      last_valid <= 1'b0;
      moved      <= 1'b0;
      moved_up   <= 1'b0;
      since_move <= '0;
    end else if (start) begin
      code       <= MID;
      done       <= 1'b0;
      searching  <= 1'b1;
      bit_index  <= 3'd5;
      last_valid <= 1'b0;
      moved      <= 1'b0;
      since_move <= '0;
    end else if (!active) begin
      done      <= 1'b0;
      searching <= 1'b0;
    end else begin
      if (!wait_done)
        since_move <= since_move + WAIT_BITS'(1);

      if (decide) begin
        if (searching) begin
          // binary search
          if (dhi)
            code[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            searching <= 1'b0;
            done      <= 1'b1;
          end else begin
            code[bit_index - 3'd1] <= 1'b1;
            bit_index              <= bit_index - 3'd1;
          end
        end else if (done) begin
          // Tracking. A reversal held back keeps its agreeing decision, so it is taken at the
          // first decision after the wait.
          if (last_valid && last_dhi == dhi) begin
            if (!reverse || wait_done) begin
              last_valid <= 1'b0;
              if ((dhi && code != 6'd0) || (!dhi && code != 6'd63)) begin
                code       <= dhi ? code - 6'd1 : code + 6'd1;
                moved      <= 1'b1;
                moved_up   <= !dhi;
                since_move <= '0;
              end
            end
          end else begin
            last_dhi   <= dhi;
            last_valid <= 1'b1;
          end
        end
      end
    end
  end

endmodule
