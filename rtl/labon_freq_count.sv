// Reference-gated frequency counter.
// The ref side opens a gate for 32 reference periods (64 with wide at start), from one falling
// ref edge to another, and the fb side counts the fb edges that see the gate open. When the
// gate has closed, the fb side leaves its count frozen and toggles done. The ref side takes the
// count only once done has passed a two-flop synchroniser, and gives 0 if done has not come back
// 6 cycles after the close.
module labon_freq_count (
  input  logic       clk_ref,
  input  logic       rst_ref_n,
  input  logic       fb,
  input  logic       rst_fb_n,
  input  logic       start,
  input  logic       wide,
  input  logic       abort,
  output logic       busy,
  output logic       valid,
  output logic [6:0] count
);

  localparam int WINDOW   = 32;
  localparam int HANDOVER = 6;
  localparam int LAST     = WINDOW + HANDOVER - 1;
  localparam int WIDE     = 2 * WINDOW;

  logic       gate_req;
  logic       gate;
  logic [6:0] timer;
  logic       long_gate;
  logic [6:0] gate_end;
  logic [6:0] last;
  logic       done_sync;
  logic       done_seen;
  logic       fresh;
  logic       got;
  logic [6:0] captured;
  logic       open;
  logic       open_d;
  logic [6:0] fb_count;
  logic       done;

  // fb side

  // The gate is sampled by a single flop. It moves on falling ref edges, half a period from any
  // fb edge in lock, and during the search a late sample costs at most one count. The flop has a
  // whole fb period to resolve before anything uses it.
  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      open     <= 1'b0;
      open_d   <= 1'b0;
      fb_count <= '0;
      done     <= 1'b0;
    end else begin
      open   <= gate;
      open_d <= open;
      if (open && !open_d)
        fb_count <= 7'd1;
      else if (open && fb_count != 7'h7f)
        fb_count <= fb_count + 7'd1;
      if (!open && open_d)
        done <= ~done;
    end
  end

  // ref side, gate on the falling edge
  always_ff @(negedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      gate <= 1'b0;
    else
      gate <= gate_req;
  end

  labon_sync done_sync_ff (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .d     (done),
    .q     (done_sync)
  );

  assign fresh = done_sync ^ done_seen;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      busy      <= 1'b0;
      timer     <= '0;
      long_gate <= 1'b0;
      gate_req  <= 1'b0;
      done_seen <= 1'b0;
      got       <= 1'b0;
      captured  <= '0;
    end else begin
      done_seen <= done_sync;
      if (abort) begin
        busy     <= 1'b0;
        gate_req <= 1'b0;
        got      <= 1'b0;
      end else if (!busy) begin
        if (start) begin
          busy     <= 1'b1;
          timer     <= '0;
          long_gate <= wide;
          gate_req  <= 1'b1;
          got      <= 1'b0;
        end
      end else begin
        timer <= timer + 7'd1;
        if (timer == gate_end)
          gate_req <= 1'b0;
        // The count bus stands still here, because done only moves after the last count.
        if (fresh && !gate_req && !got) begin
          captured <= fb_count;
          got      <= 1'b1;
        end
        if (timer == last)
          busy <= 1'b0;
      end
    end
  end

  // result on the last hand-over edge
  assign gate_end = long_gate ? 7'(WIDE - 1) : 7'(WINDOW - 1);
  assign last     = long_gate ? 7'(WIDE + HANDOVER - 1) : 7'(LAST);
  assign valid    = busy && timer == last;

  always_comb begin
    if (got)
      count = captured;
    else if (fresh && !gate_req)
      count = fb_count;
    else
      count = '0;
  end

endmodule
