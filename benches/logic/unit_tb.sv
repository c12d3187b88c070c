// Unit testbench of labon_ctrl with a behavioural stand-in for the loop.
// The stand-in is not the loop model: fb runs at a fixed count per band while the pump is held,
// and locks to ref (or never does) once the loop is closed, with window flags while it pulls in.
`timescale 1ns / 1ps

module labon_ctrl_unit_tb;

  localparam real REF_PERIOD = 20.0;
  localparam real FB_SKEW    = 0.2;

  // register addresses and fields
  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] DIV    = 4'd1;
  localparam logic [3:0] BAND   = 4'd2;
  localparam logic [3:0] ICP    = 4'd3;
  localparam logic [3:0] TRIM_I = 4'd4;
  localparam logic [3:0] TRIM_Q = 4'd5;
  localparam logic [3:0] STATUS = 4'd6;
  localparam logic [3:0] COUNT  = 4'd7;

  localparam logic [7:0] ENABLE      = 8'h01;
  localparam logic [7:0] RESTART     = 8'h02;
  localparam logic [7:0] AUTO_RELOCK = 8'h04;
  localparam logic [7:0] BAND_OVR    = 8'h08;
  localparam logic [7:0] ICP_OVR     = 8'h10;
  localparam logic [7:0] TRIM_OVR    = 8'h20;

  localparam logic [7:0] ST_LOCKED   = 8'h01;
  localparam logic [7:0] ST_LOL      = 8'h02;
  localparam logic [7:0] ST_CAL_FAIL = 8'h04;
  localparam logic [7:0] ST_REF_LOST = 8'h08;
  localparam logic [7:0] ST_READY    = 8'h10;
  localparam logic [7:0] ST_ERR      = 8'h20;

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

  // the pump code table on its own, at the default stand-in's result (band 4 counting 32)
  logic [2:0] table_icp;
  labon_icp_table expected_table (.band(3'd4), .count(7'd32), .icp(table_icp));

  // reference, which a case may stop
  bit ref_run = 1;

  initial begin
    clk_ref = 1'b0;
    forever begin
      #(REF_PERIOD / 2);
      if (ref_run)
        clk_ref = ~clk_ref;
    end
  end

  // stand-in loop settings; edge_count is a band's count with the tie at vhi or vlo (0: as at vmid)
  int  band_count[8];
  int  edge_count[8];
  real start_phase;
  bit  capture;
  int  pullin_cycles;
  real period_override;
  int  duty_target_i;
  int  duty_target_q;

  bit  aligned;
  real div_rst_rise_time;
  bit  fb_raw;

  assign fb    = fb_raw & !div_rst;
  assign dhi_i = trim_i > duty_target_i;
  assign dhi_q = trim_q > duty_target_q;

  function automatic real free_period();
    int counted;
    counted = band_count[band];
    if (hold && hsel != 4'd4 && edge_count[band] > 0)
      counted = edge_count[band];
    if (counted <= 0)
      return 0.0;
    return 32.0 * REF_PERIOD / counted;
  endfunction

  function automatic real fb_period();
    if (period_override > 0.0)
      return period_override;
    if (aligned)
      return REF_PERIOD;
    return free_period();
  endfunction

  // the loop pulls in once the pump is released, if it can
  always @(negedge hold) aligned = capture;
  always @(posedge hold) aligned = 1'b0;
  always @(posedge div_rst) div_rst_rise_time = $realtime;

  // fb, one short pulse a period. A divider reset stops it, and after a short reset (the close
  // step) it restarts one reference period later, aligned.
  always @(posedge div_rst) disable fb_run;

  initial begin
    fb_raw = 1'b0;
    forever begin
      wait (div_rst === 1'b0);
      begin : fb_run
        real period;
        if ($realtime - div_rst_rise_time < 1.5 * REF_PERIOD && capture)
          #(REF_PERIOD + FB_SKEW);
        else
          #(start_phase);
        forever begin
          period = fb_period();
          if (period == 0.0) begin
            #(REF_PERIOD / 4);
          end else begin
            fb_raw = 1'b1;
            #(period < 10.0 ? period / 2 : 5.0);
            fb_raw = 1'b0;
            #(period < 10.0 ? period / 2 : period - 5.0);
          end
        end
      end
      fb_raw = 1'b0;
      wait (div_rst !== 1'b0);
    end
  end

  // window flags while pulling in, or all the time when the loop cannot capture
  int closed_cycles;
  bit extra_flag;

  always @(posedge clk_ref) begin
    #1;
    if (hold) begin
      closed_cycles = 0;
      win_up = 1'b0;
    end else begin
      closed_cycles++;
      win_up = !capture || closed_cycles <= pullin_cycles;
    end
    win_dn = extra_flag;
    extra_flag = 1'b0;
  end

  // cycle count and event times, in reference cycles
  int cycle;
  int release_cycle;
  int div_rst_rise_cycle;
  int div_rst_fall_cycle;
  int hold_fall_cycle;
  int hold_rise_cycle;
  int locked_rise_cycle;
  int ready_rise_cycle;
  int cal_fail_rise_cycle;
  real release_time;
  real bias_fast_rise_time;
  real bias_fast_fall_time;
  int first_count_cycle;
  int flag_cycle;
  logic last_div_rst, last_hold, last_locked, last_ready, last_cal_fail;

  always @(posedge clk_ref) begin
    #0.5;
    cycle++;
    if (div_rst && !last_div_rst) div_rst_rise_cycle = cycle;
    if (!div_rst && last_div_rst) div_rst_fall_cycle = cycle;
    if (!hold && last_hold) hold_fall_cycle = cycle;
    if (hold && !last_hold) hold_rise_cycle = cycle;
    if (locked && !last_locked) locked_rise_cycle = cycle;
    if (ready && !last_ready) ready_rise_cycle = cycle;
    if (cal_fail && !last_cal_fail) cal_fail_rise_cycle = cycle;
    {last_div_rst, last_hold, last_locked, last_ready, last_cal_fail} =
      {div_rst, hold, locked, ready, cal_fail};
  end

  // The netlist's cell delays put bias_fast's edges after the cycle monitor's sample, so they
  // are timed and rounded to whole cycles.
  always @(posedge bias_fast) bias_fast_rise_time = $realtime;
  always @(negedge bias_fast) bias_fast_fall_time = $realtime;

  function automatic int cycles_since_release(input real at);
    return int'((at - release_time) / REF_PERIOD);
  endfunction

  // counts handed to the sequencer, with the band they were taken in
  int counts[$];
  int count_bands[$];

  always @(posedge clk_ref) begin
    if (dut.count_valid && !dut.check_running) begin
      if (counts.size() == 0)
        first_count_cycle = cycle;
      counts.push_back(dut.count);
      count_bands.push_back(dut.band);
    end
  end

  // case bookkeeping
  int    failures = 0;
  int    cases = 0;
  string case_name;
  bit    case_ok;
  string case_why;

  task automatic begin_case(input string name);
    case_name = name;
    case_ok   = 1'b1;
    case_why  = "";
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition && case_ok) begin
      case_ok  = 1'b0;
      case_why = what;
    end
  endtask

  task automatic end_case();
    cases++;
    if (case_ok) begin
      $display("PASS %s", case_name);
    end else begin
      failures++;
      $display("FAIL %s: %s", case_name, case_why);
    end
  endtask

  // register bus
  task automatic reg_write(input logic [3:0] addr, input logic [7:0] data);
    @(negedge clk_ref);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] addr, output logic [7:0] data);
    @(negedge clk_ref);
    reg_addr = addr;
    @(negedge clk_ref);
    data = reg_rdata;
  endtask

  // win_dn high for the next whole reference cycle
  task automatic flag_next_cycle();
    extra_flag = 1'b1;
    @(posedge clk_ref);
    #1.5;
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk_ref);
    #0.6;
  endtask

  // stand-in defaults: band k counts 44 - 3k, so band 4 is on target
  task automatic plant_defaults();
    for (int k = 0; k < 8; k++) begin
      band_count[k] = 44 - 3 * k;
      edge_count[k] = 0;
    end
    start_phase     = 3.0;
    capture         = 1'b1;
    pullin_cycles   = 20;
    period_override = 0.0;
    duty_target_i   = 32;
    duty_target_q   = 32;
    extra_flag      = 1'b0;
  endtask

  task automatic reset_dut();
    ref_run   = 1'b1;
    rst_n     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
    counts.delete();
    count_bands.delete();
    {div_rst_rise_cycle, div_rst_fall_cycle, hold_fall_cycle, hold_rise_cycle} = '0;
    {locked_rise_cycle, ready_rise_cycle, cal_fail_rise_cycle, flag_cycle} = '0;
    first_count_cycle   = 0;
    bias_fast_rise_time = 0.0;
    bias_fast_fall_time = 0.0;
    cycles(3);
    rst_n = 1'b1;
    release_cycle = cycle;
    release_time  = $realtime;
  endtask

  // wait until a condition holds, at most a number of cycles
  `define WAIT_UNTIL(condition, limit, ok) \
    ok = 1'b0; \
    for (int i = 0; i < (limit); i++) begin \
      if (condition) begin \
        ok = 1'b1; \
        break; \
      end \
      cycles(1); \
    end

  // a whole start at the default stand-in, up to ready
  task automatic start_to_ready(output bit ok);
    reset_dut();
    `WAIT_UNTIL(ready, 1200, ok)
  endtask

  // fb phases against the rising ref edge, around the gate's move at 10 ns
  function automatic real gate_phase(input int index);
    case (index)
      0:       return 0.0;
      1:       return 0.2;
      2:       return 5.0;
      3:       return 9.8;
      4:       return 9.999;
      5:       return 10.0;
      6:       return 10.001;
      7:       return 10.2;
      default: return 19.8;
    endcase
  endfunction

  bit ok;
  logic [7:0] value;
  int first;
  real back_time;

  initial begin
    plant_defaults();
    rst_n = 1'b0;

    // cold start: search, close, lock, trim
    begin_case("cold_start_lock");
    reset_dut();
    `WAIT_UNTIL(locked, 1000, ok)
    check(ok, "no lock within 1000 cycles");
    check(band == 3'd4, $sformatf("band %0d, expected 4", band));
    check(counts.size() == 5 && counts[4] == 64, $sformatf("%0d counts, expected 5 ending in 64 at the tie",
                                                           counts.size()));
    check(!cal_fail && !hold && track && hsel == 4'd4, "outputs wrong in lock");
    check(icp == table_icp, $sformatf("icp %0d, the table gives %0d for band 4 at count 32", icp, table_icp));
    end_case();

    begin_case("close_sequence");
    check(div_rst_fall_cycle - div_rst_rise_cycle == 1,
          $sformatf("div_rst high %0d cycles, expected 1", div_rst_fall_cycle - div_rst_rise_cycle));
    check(hold_fall_cycle - div_rst_fall_cycle == 2 || hold_fall_cycle - div_rst_fall_cycle == 4 ||
          hold_fall_cycle - div_rst_fall_cycle == 6,
          $sformatf("hold released %0d cycles after div_rst, expected 2, 4 or 6",
                    hold_fall_cycle - div_rst_fall_cycle));
    check(div_rst_rise_cycle - release_cycle >= 248,
          $sformatf("close %0d cycles after release, before the pump wait",
                    div_rst_rise_cycle - release_cycle));
    end_case();

    // start 64 + search 184 + tie 78 + close 4 + acquire 150 + lock 32, plus the synchronisers
    begin_case("lock_time_budget");
    check(locked_rise_cycle - release_cycle <= 512 + 6,
          $sformatf("lock %0d cycles after release", locked_rise_cycle - release_cycle));
    end_case();

    begin_case("bias_fast_until_search");
    reset_dut();
    check(bias_fast === 1'b1, "bias_fast not high at the release of reset");
    `WAIT_UNTIL(ready, 1200, ok)
    check(ok, "no ready");
    // two synchroniser edges and IDLE come before the 64-cycle start wait
    check(cycles_since_release(bias_fast_fall_time) == 67,
          $sformatf("bias_fast fell %0d cycles after release, expected 67",
                    cycles_since_release(bias_fast_fall_time)));
    check(first_count_cycle - release_cycle == 67 + 45,
          $sformatf("first search count %0d cycles after release, expected 112",
                    first_count_cycle - release_cycle));
    check(bias_fast_rise_time < release_time && !bias_fast, "bias_fast high again after the search began");
    end_case();

    begin_case("duty_sar_i_and_q");
    duty_target_i = 19;
    duty_target_q = 45;
    reset_dut();
    `WAIT_UNTIL(ready, 1200, ok)
    check(ok, "no ready");
    check(trim_i == 6'd19 && trim_q == 6'd45,
          $sformatf("trim_i %0d trim_q %0d, expected 19 and 45", trim_i, trim_q));
    check(ready_rise_cycle - locked_rise_cycle >= 150 && ready_rise_cycle - locked_rise_cycle <= 153,
          $sformatf("ready %0d cycles after lock", ready_rise_cycle - locked_rise_cycle));
    end_case();

    begin_case("duty_tracks_while_locked");
    duty_target_i = 22;
    duty_target_q = 42;
    cycles(500);
    check(trim_i >= 6'd22 && trim_i <= 6'd23 && trim_q >= 6'd42 && trim_q <= 6'd43,
          $sformatf("trim_i %0d trim_q %0d, expected 22..23 and 42..43", trim_i, trim_q));
    check(locked && ready, "lost lock or ready while tracking");
    end_case();

    begin_case("duty_step_needs_two_decisions");
    first = trim_i;
    duty_target_i = 40;
    cycles(2 * 25 - 3);
    check(trim_i <= first + 1, "stepped before two agreeing decisions");
    cycles(2 * 25 + 6);
    check(trim_i == first + 1 || trim_i == first + 2, $sformatf("trim_i %0d after two decisions", trim_i));
    duty_target_i = 32;
    duty_target_q = 32;
    end_case();

    // At balance the first tracking move goes up, and the move back waits 50 000 cycles from it.
    // A move the same way as the last is taken after two decisions.
    begin_case("duty_reversal_waits_1_ms");
    start_to_ready(ok);
    check(ok && trim_i == 6'd32, $sformatf("ready %0d, trim_i %0d, expected 32", ok, trim_i));
    `WAIT_UNTIL(trim_i != 6'd32, 100, ok)
    check(ok && trim_i == 6'd33, $sformatf("first tracking move to %0d, expected 33", trim_i));
    first = cycle;
    `WAIT_UNTIL(trim_i != 6'd33, 50100, ok)
    check(ok && trim_i == 6'd32, $sformatf("trim_i %0d after the wait, expected 32", trim_i));
    check(cycle - first == 50000, $sformatf("reversed %0d cycles after the move, expected 50000", cycle - first));
    duty_target_i = 29;
    first = cycle;
    `WAIT_UNTIL(trim_i == 6'd29, 200, ok)
    check(ok && cycle - first <= 3 * 2 * 25, $sformatf("three steps down took %0d cycles", cycle - first));
    duty_target_i = 32;
    end_case();

    // the target in each band, from above and from below, at different fb phases
    for (int expect_band = 0; expect_band < 8; expect_band++) begin
      for (int side = 0; side < 2; side++) begin
        begin_case($sformatf("search_target_band_%0d_%s", expect_band, side ? "below" : "above"));
        for (int k = 0; k < 8; k++)
          band_count[k] = 32 + 4 * (expect_band - k) + (side ? -1 : 1);
        start_phase = 1.3 + 2.3 * expect_band + 9.0 * side;
        reset_dut();
        `WAIT_UNTIL(locked || cal_fail, 1000, ok)
        check(ok && locked, "did not lock");
        check(band == 3'(expect_band), $sformatf("band %0d, expected %0d", band, expect_band));
        end_case();
      end
    end
    plant_defaults();

    // end codes
    begin_case("end_code_0_two_below_keeps");
    for (int k = 0; k < 8; k++) band_count[k] = 30 - 3 * k;
    reset_dut();
    `WAIT_UNTIL(locked || cal_fail, 1000, ok)
    check(locked && !cal_fail && band == 3'd0, $sformatf("band %0d locked %0d cal_fail %0d", band, locked, cal_fail));
    end_case();

    begin_case("end_code_0_three_below_fails");
    for (int k = 0; k < 8; k++) band_count[k] = 29 - 3 * k;
    reset_dut();
    `WAIT_UNTIL(cal_fail, 1000, ok)
    check(ok, "no cal_fail");
    cycles(600);
    check(cal_fail && hold && hsel == 4'd4 && !locked && !track && !ready, "outputs wrong after cal_fail");
    check(locked_rise_cycle == 0, "reported lock");
    end_case();

    begin_case("end_code_7_two_above_keeps");
    for (int k = 0; k < 8; k++) band_count[k] = 34 + 3 * (7 - k);
    reset_dut();
    `WAIT_UNTIL(locked || cal_fail, 1000, ok)
    check(locked && !cal_fail && band == 3'd7, $sformatf("band %0d locked %0d cal_fail %0d", band, locked, cal_fail));
    check(counts.size() == 5, $sformatf("%0d counts, expected 3 and two at the tie", counts.size()));
    check(div_rst_rise_cycle - release_cycle >= 248,
          $sformatf("close %0d cycles after release, before the pump wait",
                    div_rst_rise_cycle - release_cycle));
    end_case();

    begin_case("end_code_7_three_above_fails");
    for (int k = 0; k < 8; k++) band_count[k] = 35 + 3 * (7 - k);
    reset_dut();
    `WAIT_UNTIL(cal_fail, 1000, ok)
    check(ok, "no cal_fail");
    cycles(600);
    check(cal_fail && hold && !locked && locked_rise_cycle == 0, "outputs wrong after cal_fail");
    end_case();

    // an end band short at vmid is counted again at the window-side tie
    begin_case("end_code_0_reaches_at_vhi_keeps");
    for (int k = 0; k < 8; k++) band_count[k] = 27 - 3 * k;
    edge_count[0] = 31;
    reset_dut();
    `WAIT_UNTIL(hsel == 4'd8, 1000, ok)
    check(ok && hold && band == 3'd0, "no count of band 0 at vhi");
    `WAIT_UNTIL(locked || cal_fail, 1000, ok)
    check(locked && !cal_fail && band == 3'd0, $sformatf("band %0d locked %0d cal_fail %0d", band, locked, cal_fail));
    check(counts.size() == 6 && counts[4] == 31, $sformatf("%0d counts, expected 6 with 31 at vhi", counts.size()));
    check(hsel == 4'd4, "tie not back at vmid in lock");
    end_case();

    begin_case("end_code_0_short_at_vhi_fails");
    for (int k = 0; k < 8; k++) band_count[k] = 27 - 3 * k;
    edge_count[0] = 29;
    reset_dut();
    `WAIT_UNTIL(cal_fail, 1000, ok)
    check(ok && counts.size() == 5, $sformatf("cal_fail %0d after %0d counts, expected 5", ok, counts.size()));
    cycles(600);
    check(cal_fail && hold && hsel == 4'd4 && !locked && locked_rise_cycle == 0, "outputs wrong after cal_fail");
    end_case();

    begin_case("end_code_7_reaches_at_vlo_keeps");
    for (int k = 0; k < 8; k++) begin
      band_count[k] = 37 + 3 * (7 - k);
      edge_count[k] = 0;
    end
    edge_count[7] = 33;
    reset_dut();
    `WAIT_UNTIL(hsel == 4'd0, 1000, ok)
    check(ok && hold && band == 3'd7, "no count of band 7 at vlo");
    `WAIT_UNTIL(locked || cal_fail, 1000, ok)
    check(locked && !cal_fail && band == 3'd7, $sformatf("band %0d locked %0d cal_fail %0d", band, locked, cal_fail));
    check(counts.size() == 5, $sformatf("%0d counts, expected 4 and one at the tie", counts.size()));
    end_case();

    begin_case("end_code_7_short_at_vlo_fails");
    edge_count[7] = 35;
    reset_dut();
    `WAIT_UNTIL(cal_fail, 1000, ok)
    check(ok && counts.size() == 4, $sformatf("cal_fail %0d after %0d counts, expected 4", ok, counts.size()));
    check(!locked && locked_rise_cycle == 0, "reported lock");
    end_case();
    plant_defaults();

    begin_case("impossible_search_dead_fb");
    for (int k = 0; k < 8; k++) band_count[k] = 0;
    reset_dut();
    `WAIT_UNTIL(cal_fail, 1000, ok)
    check(ok, "no cal_fail");
    check(band == 3'd0, $sformatf("band %0d, expected 0", band));
    cycles(600);
    check(cal_fail && hold && !locked && locked_rise_cycle == 0, "outputs wrong after cal_fail");
    end_case();
    plant_defaults();

    // counter: fb edges at every phase against the gate, and the slowest and fastest fb
    for (int phase = 0; phase < 9; phase++) begin
      begin_case($sformatf("count_phase_%0d_ps", int'(gate_phase(phase) * 1000)));
      for (int k = 0; k < 8; k++) band_count[k] = 32;
      start_phase = gate_phase(phase);
      reset_dut();
      `WAIT_UNTIL(counts.size() >= 1, 400, ok)
      check(ok, "no count");
      check(ok && counts[0] >= 31 && counts[0] <= 33, $sformatf("count %0d", ok ? counts[0] : -1));
      end_case();
    end

    for (int phase = 0; phase < 3; phase++) begin
      begin_case($sformatf("count_slowest_fb_30_mhz_phase_%0d", phase));
      period_override = 33.0;
      start_phase     = 16.5 * phase;
      reset_dut();
      `WAIT_UNTIL(counts.size() >= 1, 400, ok)
      check(ok && counts[0] >= 19 && counts[0] <= 20, $sformatf("count %0d, expected 19..20", ok ? counts[0] : -1));
      end_case();
    end

    for (int phase = 0; phase < 3; phase++) begin
      begin_case($sformatf("count_fastest_fb_120_mhz_phase_%0d", phase));
      period_override = 8.333;
      start_phase     = 4.1665 * phase;
      reset_dut();
      `WAIT_UNTIL(counts.size() >= 1, 400, ok)
      check(ok && counts[0] >= 76 && counts[0] <= 77, $sformatf("count %0d, expected 76..77", ok ? counts[0] : -1));
      end_case();
    end
    plant_defaults();

    // restarts before lock
    begin_case("div_write_in_start_wait_no_restart");
    reset_dut();
    cycles(5);
    reg_write(DIV, 8'h01);
    `WAIT_UNTIL(locked, 1000, ok)
    check(ok, "no lock");
    check(m4 == 1'b0 && a == 2'd1, "DIV not written");
    check(counts.size() == 5, $sformatf("%0d counts, expected 4 and one at the tie", counts.size()));
    check(locked_rise_cycle - release_cycle <= 512 + 6,
          $sformatf("lock %0d cycles after release", locked_rise_cycle - release_cycle));
    end_case();

    begin_case("div_write_in_search_restarts");
    reset_dut();
    `WAIT_UNTIL(counts.size() >= 2, 400, ok)
    reg_write(DIV, 8'h03);
    `WAIT_UNTIL(locked, 1000, ok)
    check(ok, "no lock");
    check(counts.size() == 7, $sformatf("%0d counts, expected 2 + 4 + 1", counts.size()));
    check(count_bands.size() > 2 && count_bands[2] == 4, "search did not start again from band 4");
    check(band == 3'd4, $sformatf("band %0d, expected 4", band));
    end_case();

    begin_case("reference_lost_in_search");
    reset_dut();
    `WAIT_UNTIL(counts.size() >= 1, 400, ok)
    #3 ref_run = 1'b0;
    #1000;
    check(lol && ref_lost && hold && !locked, "watchdog did not act");
    ref_run = 1'b1;
    first = cycle;
    `WAIT_UNTIL(locked, 1000, ok)
    check(ok, "no lock after the reference came back");
    check(band == 3'd4 && !cal_fail, $sformatf("band %0d cal_fail %0d", band, cal_fail));
    check(locked_rise_cycle - first >= 64 + 4 * 46, "no start wait and whole search after the reference came back");
    end_case();
    plant_defaults();

    // acquire and lock
    begin_case("acquire_timeout");
    capture = 1'b0;
    reset_dut();
    `WAIT_UNTIL(cal_fail, 1500, ok)
    check(ok, "no cal_fail");
    check(cal_fail_rise_cycle - hold_fall_cycle >= 299 && cal_fail_rise_cycle - hold_fall_cycle <= 302,
          $sformatf("cal_fail %0d cycles after hold release", cal_fail_rise_cycle - hold_fall_cycle));
    cycles(400);
    check(hold && hsel == 4'd4 && !locked && locked_rise_cycle == 0, "outputs wrong after time-out");
    end_case();
    plant_defaults();

    begin_case("lock_needs_32_quiet_cycles");
    reset_dut();
    `WAIT_UNTIL(!hold, 1000, ok)
    cycles(pullin_cycles + 25);
    flag_next_cycle();
    flag_cycle = cycle;
    `WAIT_UNTIL(locked, 200, ok)
    check(ok, "no lock");
    check(locked_rise_cycle - flag_cycle >= 32 && locked_rise_cycle - flag_cycle <= 36,
          $sformatf("lock %0d cycles after the last flag", locked_rise_cycle - flag_cycle));
    end_case();

    begin_case("one_flag_in_four_keeps_lock");
    start_to_ready(ok);
    check(ok, "no ready");
    for (int i = 0; i < 30; i++) begin
      flag_next_cycle();
      cycles(3);
    end
    check(locked && !lol, "lost lock on one flag in four cycles");
    end_case();

    begin_case("two_flags_in_four_lose_lock");
    flag_next_cycle();
    cycles(2);
    flag_next_cycle();
    `WAIT_UNTIL(!locked, 8, ok)
    check(ok, "still locked");
    check(lol && !ready && !track, "lol, ready or track wrong after the loss");
    `WAIT_UNTIL(hold, 4, ok)
    check(ok, "search not restarted");
    `WAIT_UNTIL(locked, 800, ok)
    check(ok, "no relock");
    check(lol, "lol not sticky");
    end_case();

    begin_case("lol_write_one_clears");
    reg_read(STATUS, value);
    check((value & ST_LOL) != 0, "STATUS.lol not set");
    reg_write(STATUS, ST_LOL);
    reg_read(STATUS, value);
    check((value & ST_LOL) == 0 && !lol, "lol not cleared");
    check((value & ST_LOCKED) != 0, "clearing lol touched locked");
    end_case();

    begin_case("count_check_within_one_keeps_lock");
    period_override = 32.0 * REF_PERIOD / 32.5;
    cycles(400);
    check(locked && !lol, "lost lock at a count of 32.5");
    period_override = 0.0;
    end_case();

    begin_case("count_check_off_loses_lock");
    period_override = 32.0 * REF_PERIOD / 34.0;
    `WAIT_UNTIL(!locked, 90, ok)
    check(ok, "still locked at a count of 34");
    check(lol, "no lol");
    period_override = 0.0;
    end_case();

    begin_case("no_auto_relock_halts");
    start_to_ready(ok);
    reg_write(CTRL, ENABLE);
    flag_next_cycle();
    flag_next_cycle();
    `WAIT_UNTIL(!locked, 8, ok)
    check(ok && lol, "lock not lost");
    cycles(300);
    check(!hold && !locked && counts.size() == 5, "sequence moved without auto_relock");
    reg_write(CTRL, ENABLE | RESTART);
    `WAIT_UNTIL(locked, 800, ok)
    check(ok, "no lock after restart");
    reg_read(CTRL, value);
    check(value == ENABLE, $sformatf("CTRL reads %02h, restart did not clear", value));
    end_case();

    begin_case("div_write_restarts_search");
    reg_write(CTRL, ENABLE | AUTO_RELOCK);
    start_to_ready(ok);
    reg_write(DIV, 8'h00);
    `WAIT_UNTIL(hold, 3, ok)
    check(ok, "no restart");
    check(m4 == 1'b0 && a == 2'd0, "m4 and a not written");
    check(!locked && !ready, "locked or ready through the restart");
    `WAIT_UNTIL(locked, 800, ok)
    check(ok, "no relock");
    check(bias_fast_rise_time < release_time && !bias_fast, "bias_fast high in a restart without the start wait");
    check(counts.size() == 10, $sformatf("%0d counts, expected 2 x (4 + 1)", counts.size()));
    end_case();

    begin_case("div_above_16_refused");
    reg_write(DIV, 8'h05);
    cycles(5);
    check(m4 == 1'b0 && a == 2'd0, "refused ratio written");
    check(locked && !hold, "refused write restarted the sequence");
    reg_read(STATUS, value);
    check((value & ST_ERR) != 0, "err not set");
    reg_write(STATUS, ST_ERR);
    reg_read(STATUS, value);
    check((value & ST_ERR) == 0, "err not cleared");
    reg_write(DIV, 8'h04);
    cycles(2);
    check(m4 == 1'b1 && a == 2'd0, "N = 16 not accepted");
    reg_read(STATUS, value);
    check((value & ST_ERR) == 0, "N = 16 set err");
    end_case();

    begin_case("reference_lost_and_back");
    start_to_ready(ok);
    @(posedge clk_ref);
    #3 ref_run = 1'b0;
    #(8 * REF_PERIOD);
    check(!locked && !ready && !track && lol && ref_lost && hold && hsel == 4'd4,
          "watchdog did not act within 8 fb edges");
    #2000;
    check(!locked && hold, "outputs moved while the reference was lost");
    ref_run = 1'b1;
    first = cycle;
    back_time = $realtime;
    `WAIT_UNTIL(locked, 1000, ok)
    check(ok, "no lock after the reference came back");
    check(locked_rise_cycle - first >= 64 + 3 * 46, "no start wait before the search");
    check(bias_fast_rise_time > back_time && !bias_fast
          && bias_fast_fall_time - bias_fast_rise_time >= 64 * REF_PERIOD,
          "bias_fast not high through the start wait after the reference came back");
    check(ref_lost, "ref_lost not sticky");
    reg_write(STATUS, ST_REF_LOST | ST_LOL);
    cycles(2);
    check(!ref_lost && !lol, "ref_lost or lol not cleared");
    end_case();

    begin_case("enable_off_idles");
    reg_write(CTRL, AUTO_RELOCK);
    cycles(2);
    check(hold && div_rst && !locked && !ready, "not idle");
    cycles(100);
    check(hold && div_rst && !locked, "left idle");
    reg_write(CTRL, ENABLE | AUTO_RELOCK);
    `WAIT_UNTIL(locked, 1000, ok)
    check(ok, "no lock after enable");
    end_case();

    // overrides and read-back
    begin_case("band_icp_trim_override");
    for (int k = 0; k < 8; k++) band_count[k] = 32 + 4 * (6 - k);
    reset_dut();
    cycles(3);
    reg_write(BAND, 8'd6);
    reg_write(ICP, 8'd5);
    reg_write(TRIM_I, 8'd10);
    reg_write(TRIM_Q, 8'd50);
    reg_write(CTRL, ENABLE | AUTO_RELOCK | BAND_OVR | ICP_OVR | TRIM_OVR);
    `WAIT_UNTIL(locked, 1000, ok)
    check(ok, "no lock");
    check(counts.size() == 0, "searched under a band override");
    check(band == 3'd6 && icp == 3'd5 && trim_i == 6'd10 && trim_q == 6'd50,
          $sformatf("band %0d icp %0d trim_i %0d trim_q %0d on the outputs", band, icp, trim_i, trim_q));
    cycles(3);
    check(ready, "ready does not follow lock under a trim override");
    reg_read(BAND, value);
    check(value == 8'd6, $sformatf("BAND reads %0d", value));
    reg_read(ICP, value);
    check(value == 8'd5, $sformatf("ICP reads %0d", value));
    end_case();
    plant_defaults();

    begin_case("register_readback");
    start_to_ready(ok);
    cycles(100);
    reg_read(CTRL, value);
    check(value == (ENABLE | AUTO_RELOCK), $sformatf("CTRL %02h", value));
    reg_read(DIV, value);
    check(value == 8'h02, $sformatf("DIV %02h", value));
    reg_read(BAND, value);
    check(value == 8'd4, $sformatf("BAND %0d", value));
    reg_read(ICP, value);
    check(value == {5'b0, table_icp}, $sformatf("ICP %0d, the table gives %0d", value, table_icp));
    reg_read(TRIM_I, value);
    check(value == {2'b00, trim_i}, $sformatf("TRIM_I %0d", value));
    reg_read(STATUS, value);
    check(value == (ST_LOCKED | ST_READY), $sformatf("STATUS %02h", value));
    reg_read(COUNT, value);
    check(value >= 8'd31 && value <= 8'd33, $sformatf("COUNT %0d", value));
    reg_read(4'd9, value);
    check(value == 8'd0, "unused address reads non-zero");
    end_case();

    $display("unit_cases = %0d", cases);
    $display("unit_failures = %0d", failures);
    $finish;
  end

  // a stuck case must not hang the run
  initial begin
    #5ms;
    $display("unit: time limit reached in %s", case_name);
    $fatal(1);
  end

endmodule
