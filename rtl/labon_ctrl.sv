// Labon control logic.
// After reset the sequencer waits for the bias, ring and divider to settle, searches the band
// with the pump held at vmid, counts again at the tie the band's count calls for, sets the pump
// code, closes the loop and waits for lock. Once locked it trims the duty of both outputs and
// keeps checking the lock. A watchdog clocked by fb takes over the outputs that matter when the
// reference stops.
module labon_ctrl #(
  parameter int START_WAIT  = 64,
  parameter int PUMP_WAIT   = 248,
  parameter int DECIDE_TIME = 25,
  parameter int REVERSE_WAIT = 50_000
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       win_up,
  input  logic       win_dn,
  input  logic       dhi_i,
  input  logic       dhi_q,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [2:0] band,
  output logic       m4,
  output logic [1:0] a,
  output logic [2:0] icp,
  output logic       hold,
  output logic [3:0] hsel,
  output logic       div_rst,
  output logic [5:0] trim_i,
  output logic [5:0] trim_q,
  output logic       track,
  output logic       bias_fast,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail,
  output logic       ref_lost,
  output logic       ready
);

  // the pump's hold tie in ladder steps above vlo: 0 vlo, 4 vmid, 8 vhi
  localparam logic [3:0] HSEL_VMID     = 4'd4;
  localparam int         ACQUIRE_LIMIT = 300;
  localparam logic [6:0] TARGET        = 7'd32;

  typedef enum logic [3:0] {
    IDLE,
    START,
    SEARCH,
    ICP,
    CLOSE_RESET,
    CLOSE_RELEASE,
    CLOSE_DIP,
    CLOSE_RESTORE,
    ACQUIRE,
    LOCKED,
    HALT,
    FAIL
  } state_t;

  state_t     state;
  state_t     next;
  logic       launch;
  logic [8:0] timer;
  logic [8:0] age;
  logic       age_done;

  logic       rst_ref_n;
  logic       rst_fb_n;
  logic       win_up_sync;
  logic       win_dn_sync;
  logic       dhi_i_sync;
  logic       dhi_q_sync;
  logic       lost_fb;
  logic       lost_sync;
  logic [2:0] tick;
  logic [2:0] tick_count;

  logic       enable;
  logic       restart;
  logic       auto_relock;
  logic       band_ovr;
  logic       icp_ovr;
  logic       trim_ovr;
  logic [2:0] band_value;
  logic [2:0] icp_value;
  logic [5:0] trim_i_value;
  logic [5:0] trim_q_value;
  logic       div_written;
  logic       lol_flag;
  logic       ref_lost_flag;

  logic       search_begin;
  logic       search_start;
  logic [2:0] search_band;
  logic [6:0] search_count;
  logic       search_finished;
  logic       search_fail;
  logic [3:0] search_tie;
  logic       search_wide;
  logic       tie_chosen;
  logic [3:0] close_tie;
  logic       fb_early;
  logic [1:0] dips;

  logic       count_start;
  logic       count_abort;
  logic       count_busy;
  logic       count_valid;
  logic [6:0] count;
  logic [6:0] count_last;
  logic       check_start;
  logic       check_running;
  logic       check_valid;

  logic       lock_found;
  logic       lock_lost;

  logic [2:0] table_band;
  logic [6:0] table_count;
  logic [2:0] table_icp;
  logic [2:0] icp_code;

  logic       trim_start;
  logic       trim_active;
  logic       decide;
  logic [4:0] decide_timer;
  logic [5:0] code_i;
  logic [5:0] code_q;
  logic       done_i;
  logic       done_q;

  logic       hold_q;
  logic       div_rst_q;
  logic       locked_q;
  logic       cal_fail_q;
  logic       ready_q;

  // resets and synchronisers
  labon_reset_sync ref_reset (
    .clk        (clk_ref),
    .rst_n      (rst_n),
    .rst_sync_n (rst_ref_n)
  );

  labon_reset_sync fb_reset (
    .clk        (fb),
    .rst_n      (rst_n),
    .rst_sync_n (rst_fb_n)
  );

  labon_sync #(.WIDTH(5)) input_sync (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .d     ({lost_fb, dhi_q, dhi_i, win_dn, win_up}),
    .q     ({lost_sync, dhi_q_sync, dhi_i_sync, win_dn_sync, win_up_sync})
  );

  // Reference watchdog count. It is a Gray count, because a single toggle would alias when fb
  // runs below half the reference.
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      tick_count <= '0;
      tick       <= '0;
    end else begin
      tick_count <= tick_count + 3'd1;
      tick       <= (tick_count + 3'd1) ^ ((tick_count + 3'd1) >> 1);
    end
  end

  labon_watchdog watchdog (
    .fb       (fb),
    .rst_fb_n (rst_fb_n),
    .tick     (tick),
    .ack      (lost_sync),
    .lost     (lost_fb)
  );

  // registers
  labon_regs regs (
    .clk          (clk_ref),
    .rst_n        (rst_ref_n),
    .we           (reg_we),
    .addr         (reg_addr),
    .wdata        (reg_wdata),
    .rdata        (reg_rdata),
    .band_now     (band),
    .icp_now      (icp),
    .trim_i_now   (trim_i),
    .trim_q_now   (trim_q),
    .count_now    (count_last),
    .locked       (locked_q),
    .cal_fail     (cal_fail_q),
    .ready        (ready_q),
    .set_lol      ((state == LOCKED && lock_lost) || lost_sync),
    .set_ref_lost (lost_sync),
    .enable       (enable),
    .restart      (restart),
    .auto_relock  (auto_relock),
    .band_ovr     (band_ovr),
    .icp_ovr      (icp_ovr),
    .trim_ovr     (trim_ovr),
    .band_value   (band_value),
    .icp_value    (icp_value),
    .trim_i_value (trim_i_value),
    .trim_q_value (trim_q_value),
    .m4           (m4),
    .a            (a),
    .div_written  (div_written),
    .lol          (lol_flag),
    .ref_lost     (ref_lost_flag)
  );

  // Sequence. div_rst is released on a ref edge, and hold two, four or six cycles later. A
  // first fb edge that comes before the next ref edge meets the UP that ref set while the
  // divider stood, so the PFD would pair every ref edge with the following fb edge and keep UP
  // on for most of each cycle. When fb is already high at that ref edge, the tie drops one
  // level for one cycle and comes back for one more, which moves fb 0.3 to 0.8 ns later, so the
  // next fb edge comes after its ref edge and the pairing is right before hold is released. If
  // fb is still high at the ref edge after the dip, the dip is repeated once.
  always_comb begin
    next   = state;
    launch = 1'b0;

    case (state)
      IDLE:          next = START;
      START:         if (timer == 9'(START_WAIT - 1)) launch = 1'b1;
      SEARCH:
        if (search_finished && search_fail)
          next = FAIL;
        else if (search_finished)
          next = ICP;
      ICP:           if (age_done) next = CLOSE_RESET;
      CLOSE_RESET:   next = CLOSE_RELEASE;
      CLOSE_RELEASE:
        if (timer == 9'd1 && fb_early)
          next = CLOSE_DIP;
        else if (timer == 9'd1)
          next = ACQUIRE;
      CLOSE_DIP:     next = CLOSE_RESTORE;
      CLOSE_RESTORE:
        if (fb_early && dips < 2'd2)
          next = CLOSE_DIP;
        else
          next = ACQUIRE;
      ACQUIRE:
        if (lock_found)
          next = LOCKED;
        else if (timer == 9'(ACQUIRE_LIMIT - 1))
          next = FAIL;
      LOCKED:
        if (lock_lost) begin
          if (auto_relock)
            launch = 1'b1;
          else
            next = HALT;
        end
      default: ;
    endcase

    // A restart or a new divide ratio searches again. Only a cold start waits first.
    if ((restart || div_written) && state != IDLE && state != START)
      launch = 1'b1;
    if (launch && band_ovr)
      next = ICP;
    else if (launch)
      next = SEARCH;
    if (lost_sync)
      next = START;
    if (!enable)
      next = IDLE;
  end

  assign search_begin = launch && next == SEARCH;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state      <= IDLE;
      timer      <= '0;
      age        <= '0;
      hold_q     <= 1'b1;
      div_rst_q  <= 1'b1;
      locked_q   <= 1'b0;
      cal_fail_q <= 1'b0;
      ready_q    <= 1'b0;
      icp_code   <= 3'd3;
      count_last <= '0;
    end else begin
      state <= next;

      if (next != state || launch || lost_sync)
        timer <= '0;
      else if (timer != '1)
        timer <= timer + 9'd1;

      // the pump's switching current settles this long after a cold start, before any close
      if (state == IDLE || lost_sync)
        age <= '0;
      else if (!age_done)
        age <= age + 9'd1;

      hold_q     <= !(next == ACQUIRE || next == LOCKED || next == HALT);
      div_rst_q  <= next == IDLE || next == CLOSE_RESET;
      locked_q   <= next == LOCKED;
      cal_fail_q <= next == FAIL;
      ready_q    <= next == LOCKED && (trim_ovr || (done_i && done_q));

      if (state == ICP)
        icp_code <= table_icp;
      if (count_valid)
        count_last <= count;
    end
  end

  assign age_done = age >= 9'(PUMP_WAIT);

  // band search and frequency counter
  labon_search search (
    .clk          (clk_ref),
    .rst_n        (rst_ref_n),
    .begin_search (search_begin),
    .run          (state == SEARCH),
    .count_valid  (count_valid),
    .count        (count),
    .count_start  (search_start),
    .count_wide   (search_wide),
    .band         (search_band),
    .final_count  (search_count),
    .tie          (search_tie),
    .finished     (search_finished),
    .fail         (search_fail)
  );

  // The close keeps the tie the search ended on, but a close without a search (band override)
  // is from vmid.
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      tie_chosen <= 1'b0;
    else if (state == SEARCH && search_finished && !search_fail)
      tie_chosen <= 1'b1;
    else if (!(state == ICP || state == CLOSE_RESET || state == CLOSE_RELEASE ||
               state == CLOSE_DIP || state == CLOSE_RESTORE))
      tie_chosen <= 1'b0;
  end

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      dips <= '0;
    else if (state == CLOSE_RESET)
      dips <= '0;
    else if (state == CLOSE_DIP)
      dips <= dips + 2'd1;
  end

  // fb at the ref edge one cycle after div_rst, when the first fb edge falls. A single flop
  // does: it has a whole cycle to settle, and an edge that races ref is close enough either way.
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      fb_early <= 1'b0;
    else
      fb_early <= fb;
  end

  assign close_tie = tie_chosen ? search_tie : HSEL_VMID;

  // lock checks run back to back while locked
  assign check_start = state == LOCKED && !count_busy;
  assign count_start = search_start || check_start;
  assign count_abort = search_begin || (state == LOCKED && next != LOCKED);
  assign check_valid = check_running && count_valid;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      check_running <= 1'b0;
    else if (state != LOCKED)
      check_running <= 1'b0;
    else if (check_start)
      check_running <= 1'b1;
  end

  labon_freq_count counter (
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_ref_n),
    .fb        (fb),
    .rst_fb_n  (rst_fb_n),
    .start     (count_start),
    .wide      (search_wide),
    .abort     (count_abort),
    .busy      (count_busy),
    .valid     (count_valid),
    .count     (count)
  );

  // pump code
  assign table_band  = band_ovr ? band_value : search_band;
  assign table_count = band_ovr ? TARGET : search_count;

  labon_icp_table icp_table (
    .band  (table_band),
    .count (table_count),
    .icp   (table_icp)
  );

  // lock
  labon_lock_detect lock_detect (
    .clk         (clk_ref),
    .rst_n       (rst_ref_n),
    .acquiring   (state == ACQUIRE),
    .locked      (state == LOCKED),
    .win_up      (win_up_sync),
    .win_dn      (win_dn_sync),
    .check_valid (check_valid),
    .check_count (count),
    .lock_found  (lock_found),
    .lock_lost   (lock_lost)
  );

  // duty trim, one decision every DECIDE_TIME cycles from lock
  assign trim_start  = next == LOCKED && state != LOCKED;
  assign trim_active = state == LOCKED && !trim_ovr;
  assign decide      = trim_active && decide_timer == 5'(DECIDE_TIME - 1);

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      decide_timer <= '0;
    else if (trim_start || decide)
      decide_timer <= '0;
    else if (trim_active)
      decide_timer <= decide_timer + 5'd1;
  end

  labon_trim #(.REVERSE_WAIT(REVERSE_WAIT)) trim_i_search (
    .clk    (clk_ref),
    .rst_n  (rst_ref_n),
    .start  (trim_start),
    .active (trim_active),
    .decide (decide),
    .dhi    (dhi_i_sync),
    .code   (code_i),
    .done   (done_i)
  );

  labon_trim #(.REVERSE_WAIT(REVERSE_WAIT)) trim_q_search (
    .clk    (clk_ref),
    .rst_n  (rst_ref_n),
    .start  (trim_start),
    .active (trim_active),
    .decide (decide),
    .dhi    (dhi_q_sync),
    .code   (code_q),
    .done   (done_q)
  );

  // Outputs. The watchdog acts on them directly, because the ref domain stops with the reference.
  assign band     = band_ovr ? band_value : search_band;
  assign icp      = icp_ovr ? icp_value : icp_code;
  assign trim_i   = trim_ovr ? trim_i_value : code_i;
  assign trim_q   = trim_ovr ? trim_q_value : code_q;
  assign hold     = hold_q | lost_fb;
  always_comb begin
    if (lost_fb)
      hsel = HSEL_VMID;
    else if (state == SEARCH)
      hsel = search_tie;
    else if (state == CLOSE_DIP && close_tie != '0)
      hsel = close_tie - 4'd1;
    else
      hsel = close_tie;
  end
  assign div_rst  = div_rst_q;
  assign locked   = locked_q & ~lost_fb;
  assign track    = locked;
  assign bias_fast = state == IDLE || state == START;
  assign lol      = lol_flag | lost_fb;
  assign cal_fail = cal_fail_q;
  assign ref_lost = ref_lost_flag | lost_fb;
  assign ready    = ready_q & ~lost_fb;

endmodule
