// Reference watchdog clocked by fb.
// The ref domain counts its cycles in a 3-bit Gray code. Once that count has first moved, 4 fb
// edges that see it standing still set lost. Lost clears only when the ref domain has
// acknowledged it and the count moves again, so the ref domain sees lost for at least its two
// synchroniser cycles when the reference comes back.
module labon_watchdog (
  input  logic       fb,
  input  logic       rst_fb_n,
  input  logic [2:0] tick,
  input  logic       ack,
  output logic       lost
);

  localparam int QUIET_EDGES = 4;

  logic [2:0] tick_sync;
  logic [2:0] tick_last;
  logic       ack_sync;
  logic       moved;
  logic       armed;
  logic [2:0] quiet;

  // the count moves one Gray bit a step, so a sample caught mid-step reads a neighbour
  labon_sync #(.WIDTH(4)) sync_ff (
    .clk   (fb),
    .rst_n (rst_fb_n),
    .d     ({ack, tick}),
    .q     ({ack_sync, tick_sync})
  );

  assign moved = tick_sync != tick_last;

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      tick_last <= '0;
      armed     <= 1'b0;
      quiet     <= '0;
      lost      <= 1'b0;
    end else begin
      tick_last <= tick_sync;
      if (moved) begin
        armed <= 1'b1;
        quiet <= '0;
      end else if (quiet != 3'(QUIET_EDGES))
        quiet <= quiet + 3'd1;
      if (armed && !moved && quiet == 3'(QUIET_EDGES - 1))
        lost <= 1'b1;
      else if (moved && ack_sync)
        lost <= 1'b0;
    end
  end

endmodule
