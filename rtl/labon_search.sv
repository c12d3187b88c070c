// Band search.
// A binary search over the three band bits (code 0 fastest) keeps a bit while the trial band
// still counts 32 or more, then counts the neighbour of the last trial on the other side of the
// target and keeps whichever of the two counts nearer 32. Each trial lets the band settle for
// 8 cycles before the counter's 38-cycle window and hand-over.
module labon_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       begin_search,
  input  logic       run,
  input  logic       count_valid,
  input  logic [6:0] count,
  output logic       count_start,
  output logic [2:0] band,
  output logic [6:0] final_count,
  output logic       finished,
  output logic       fail
);

  localparam logic [6:0] TARGET = 7'd32;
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

  function automatic logic [6:0] distance(input logic [6:0] value);
    return (value >= TARGET) ? value - TARGET : TARGET - value;
  endfunction

  // end codes fail only when the count is more than 2 on the wrong side
  function automatic logic end_code_fail(input logic [2:0] code, input logic [6:0] value);
    return (code == 3'd0 && value < TARGET - 7'd2) || (code == 3'd7 && value > TARGET + 7'd2);
  endfunction

  logic fast_enough;
  logic neighbour_wins;

  assign fast_enough    = count >= TARGET;
  assign neighbour_wins = (distance(count) < distance(first_count)) ||
                          (distance(count) == distance(first_count) && band < first_band);
  assign count_start    = phase == SETTLING && timer == 3'(SETTLE - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      timer       <= '0;
      step        <= '0;
      band        <= 3'd4;
      first_band  <= '0;
      first_count <= '0;
      final_count <= TARGET;
      finished    <= 1'b0;
      fail        <= 1'b0;
    end else if (begin_search) begin
      phase    <= SETTLING;
      timer    <= '0;
      step     <= '0;
      band     <= 3'd4;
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
          case (step)
            // bits 2 and 1
            2'd0: band <= {fast_enough, 2'b10};
            2'd1: band <= {band[2], fast_enough, 1'b1};

            // bit 0: try the neighbour across the target
            2'd2: begin
              first_band  <= band;
              first_count <= count;
              if (fast_enough && band == 3'd7) begin
                phase       <= IDLE;
                final_count <= count;
                finished    <= 1'b1;
                fail        <= end_code_fail(band, count);
              end else if (fast_enough) begin
                band <= band + 3'd1;
              end else begin
                band <= band - 3'd1;
              end
            end

            // neighbour counted: keep the nearer
            default: begin
              phase    <= IDLE;
              finished <= 1'b1;
              if (neighbour_wins) begin
                final_count <= count;
                fail        <= end_code_fail(band, count);
              end else begin
                band        <= first_band;
                final_count <= first_count;
                fail        <= end_code_fail(first_band, first_count);
              end
            end
          endcase
        end

        default: ;
      endcase
    end
  end

endmodule
