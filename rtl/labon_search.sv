// Band search and the close tie.
// A binary search over the three band bits (code 0 fastest) keeps a bit while the trial band
// still counts 32 or more, then counts the neighbour of the last trial on the other side of the
// target and keeps whichever of the two counts nearer 32. Each trial lets the band settle for
// 8 cycles before the counter's 38-cycle window and hand-over.
// An end band that counts more than 2 on the wrong side at vmid is counted once more with the
// pump's tie at the window side of the target (vhi for band 0, vlo for band 7), and fails only
// if it is still more than 2 on the wrong side there: the bands reach well past vmid, so a
// count at vmid alone would fail parts that can lock. final_count stays the vmid count, which
// is what the pump code table is indexed by.
// The kept band's last count then moves the tie one ladder level (50 mV) a count toward the
// target, and fb is counted again there over 64 cycles, so that C2 has followed the tie before
// the close. A 64-cycle count above 64, or two or more below it, moves the tie one level more
// and counts again. The rule leans slow on purpose: a fast close can bring the first fb edge in
// early enough to slip the PFD by a cycle, while a slow one only starts the loop a little late.
module labon_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       begin_search,
  input  logic       run,
  input  logic       count_valid,
  input  logic [6:0] count,
  output logic       count_start,
  output logic       count_wide,
  output logic [2:0] band,
  output logic [6:0] final_count,
  output logic [3:0] tie,
  output logic       finished,
  output logic       fail
);

  // the pump's tie levels in ladder steps above vlo, as hsel encodes them
  localparam logic [3:0] TIE_VLO  = 4'd0;
  localparam logic [3:0] TIE_VMID = 4'd4;
  localparam logic [3:0] TIE_VHI  = 4'd8;

  localparam logic [6:0] TARGET      = 7'd32;
  localparam logic [6:0] WIDE_TARGET = 7'd64;
  localparam int         SETTLE = 8;

  typedef enum logic [1:0] {
    IDLE,
    SETTLING,
    COUNTING
  } phase_t;

  phase_t     phase;
  logic [2:0] timer;
  logic [1:0] step;
  logic [2:0] first_band;
  logic [6:0] first_count;
  logic       reserve;  // counting the end band again at the window-side tie
  logic       tying;    // counting the kept band at the tie its count chose
  logic       retied;   // the tie has had its one more level
  logic [3:0] tie_level;

  function automatic logic [6:0] distance(input logic [6:0] value);
    return (value >= TARGET) ? value - TARGET : TARGET - value;
  endfunction

  // end codes fail only when the count is more than 2 on the wrong side
  // one level a count toward the target from the level counted at, inside vlo to vhi
  function automatic logic [3:0] level_for(input logic [3:0] base, input logic [6:0] value);
    logic signed [8:0] level;
    level = $signed({5'd0, base}) + $signed({2'd0, TARGET}) - $signed({2'd0, value});
    if (level < 0)
      return TIE_VLO;
    else if (level > $signed({5'd0, TIE_VHI}))
      return TIE_VHI;
    else
      return level[3:0];
  endfunction

  function automatic logic end_code_fail(input logic [2:0] code, input logic [6:0] value);
    return (code == 3'd0 && value < TARGET - 7'd2) || (code == 3'd7 && value > TARGET + 7'd2);
  endfunction

  logic       fast_enough;
  logic       neighbour_wins;
  logic [2:0] chosen_band;
  logic [6:0] chosen_count;

  assign fast_enough    = count >= TARGET;
  assign neighbour_wins = (distance(count) < distance(first_count)) ||
                          (distance(count) == distance(first_count) && band < first_band);
  assign count_start    = phase == SETTLING && timer == 3'(SETTLE - 1);
  assign count_wide     = tying;
  assign tie            = tie_level;

  // the result of the last two counts: band 7 counted fast enough alone, else the nearer
  always_comb begin
    if (step == 2'd2) begin
      chosen_band  = band;
      chosen_count = count;
    end else if (neighbour_wins) begin
      chosen_band  = band;
      chosen_count = count;
    end else begin
      chosen_band  = first_band;
      chosen_count = first_count;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      timer       <= '0;
      step        <= '0;
      band        <= 3'd4;
      first_band  <= '0;
      first_count <= '0;
      final_count <= TARGET;
      reserve     <= 1'b0;
      tying       <= 1'b0;
      retied      <= 1'b0;
      tie_level   <= TIE_VMID;
      finished    <= 1'b0;
      fail        <= 1'b0;
    end else if (begin_search) begin
      phase     <= SETTLING;
      timer     <= '0;
      step      <= '0;
      band      <= 3'd4;
      reserve   <= 1'b0;
      tying     <= 1'b0;
      retied    <= 1'b0;
      tie_level <= TIE_VMID;
      finished <= 1'b0;
      fail     <= 1'b0;
    end else if (!run) begin
      phase <= IDLE;
    end else begin
      case (phase)
        SETTLING: begin
          timer <= timer + 3'd1;
          if (count_start)
            phase <= COUNTING;
        end

        COUNTING: if (count_valid) begin
          phase <= SETTLING;
          timer <= '0;
          step  <= step + 2'd1;
          if (tying) begin
            // the count at the tie: one level more if it is still fast, or two or more slow
            if (!retied && count >= WIDE_TARGET + 7'd1 && tie_level != TIE_VLO) begin
              tie_level <= tie_level - 4'd1;
              retied    <= 1'b1;
            end else if (!retied && count + 7'd2 <= WIDE_TARGET && tie_level != TIE_VHI) begin
              tie_level <= tie_level + 4'd1;
              retied    <= 1'b1;
            end else begin
              phase    <= IDLE;
              tying    <= 1'b0;
              finished <= 1'b1;
              fail     <= 1'b0;
            end
          end else if (reserve) begin
            // the end band at the window-side tie: the verdict, then the tie from that count
            reserve <= 1'b0;
            if (end_code_fail(band, count)) begin
              phase    <= IDLE;
              finished <= 1'b1;
              fail     <= 1'b1;
            end else begin
              tying     <= 1'b1;
              tie_level <= level_for(tie_level, count);
            end
          end else if (step == 2'd0) begin
            band <= {fast_enough, 2'b10};                      // bit 2
          end else if (step == 2'd1) begin
            band <= {band[2], fast_enough, 1'b1};              // bit 1
          end else if (step == 2'd2 && !(fast_enough && band == 3'd7)) begin
            // bit 0: try the neighbour across the target
            first_band  <= band;
            first_count <= count;
            band        <= fast_enough ? band + 3'd1 : band - 3'd1;
          end else begin
            // the search's result, recounted at the tie it calls for, or an end band short of
            // the target at vmid counted at the window side
            band        <= chosen_band;
            final_count <= chosen_count;
            if (end_code_fail(chosen_band, chosen_count)) begin
              reserve   <= 1'b1;
              tie_level <= chosen_band == 3'd0 ? TIE_VHI : TIE_VLO;
            end else begin
              tying     <= 1'b1;
              tie_level <= level_for(TIE_VMID, chosen_count);
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
