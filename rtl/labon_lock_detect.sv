// Lock and loss-of-lock detection.
// While the loop acquires, lock is found after 32 consecutive reference cycles with neither
// window flag. Once locked, two flagged cycles out of the last four, or a check count outside
// 32 +- 1, report the lock lost.
module labon_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       acquiring,
  input  logic       locked,
  input  logic       win_up,
  input  logic       win_dn,
  input  logic       check_valid,
  input  logic [6:0] check_count,
  output logic       lock_found,
  output logic       lock_lost
);

  localparam int LOCK_CYCLES = 32;

  logic       flag;
  logic [5:0] quiet;
  logic [2:0] history;
  logic [2:0] flags_in_four;
  logic       count_off;

  assign flag = win_up | win_dn;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet   <= '0;
      history <= '0;
    end else begin
      if (!acquiring || flag)
        quiet <= '0;
      else if (quiet != 6'(LOCK_CYCLES))
        quiet <= quiet + 6'd1;
      history <= locked ? {history[1:0], flag} : 3'b000;
    end
  end

  assign lock_found    = acquiring && quiet == 6'(LOCK_CYCLES);
  assign flags_in_four = 3'(history[0]) + 3'(history[1]) + 3'(history[2]) + 3'(flag);
  assign count_off     = check_valid && (check_count < 7'd31 || check_count > 7'd33);
  assign lock_lost     = locked && (flags_in_four >= 3'd2 || count_off);

endmodule
