# Control logic

`labon_ctrl` (in `rtl/`) runs the PLL from the reference clock. After reset it waits for the
bias, ring and divider to settle, finds the band with the pump held at vmid, picks the pump
code, closes the loop and waits for lock. Once locked it trims the duty of both outputs and
keeps watching the lock. A small part clocked by fb watches the reference itself.

| module | role |
|---|---|
| labon_ctrl | top: sequencer, output muxes, synchronisers |
| labon_regs | register block |
| labon_search | band search decisions and settling |
| labon_freq_count | reference-gated frequency counter (ref and fb sides) |
| labon_icp_table | pump code from band and count |
| labon_lock_detect | lock and loss of lock |
| labon_trim | duty SAR and tracking of one output (two instances) |
| labon_watchdog | reference watchdog on fb |
| labon_sync, labon_reset_sync | two-flop synchroniser, reset release |

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk_ref | in | 1 | reference, 50 MHz |
| rst_n | in | 1 | asynchronous reset, released through two flops in each clock domain |
| fb | in | 1 | divider output |
| win_up, win_dn | in | 1 | PFD window flags, synchronised here |
| dhi_i, dhi_q | in | 1 | duty comparators, 1 when the duty is above 50 %, synchronised here |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 8 | register write, sampled on clk_ref |
| reg_rdata | out | 8 | read data, one cycle after reg_addr |
| band | out | 3 | band, code 0 fastest |
| m4, a | out | 1, 2 | N = 4 (3 + m4) + a |
| icp | out | 3 | pump code |
| hold, hsel | out | 1, 4 | pump hold and its tie level in ladder steps of 50 mV above vlo: 0 vlo (0.65 V), 4 vmid (0.85 V), 8 vhi (1.05 V); labon_cp gives vhi for 9 to 15 too |
| div_rst | out | 1 | divider reset |
| trim_i, trim_q | out | 6 | duty trim, offset binary, mid code 32 |
| track | out | 1 | enables the ring's slow centering path; equal to locked |
| bias_fast | out | 1 | shorts the ring's bias-line filter; high in reset and through every start wait, low from the band search on |
| locked, lol, cal_fail, ref_lost, ready | out | 1 | status, as in STATUS |

| parameter | default | meaning |
|---|---|---|
| START_WAIT | 64 | cycles from a cold start to the first band setting (at most 64) |
| PUMP_WAIT | 248 | earliest close after a cold start; the pump's switching current must have settled by then |
| DECIDE_TIME | 25 | cycles per duty detector decision |
| REVERSE_WAIT | 50 000 | cycles from a tracking move to a move the other way (1 ms) |

A cold start is the release of reset, CTRL.enable going to 1, or the reference coming back.
bias_fast is decoded from the sequencer's state (IDLE or START), so it is high in reset and
through the start wait of every cold start, which lets the ring's bias-line filter charge before
the first count. A restart or a DIV write goes straight to the search and leaves it low.

## Registers

| addr | name | bits | reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 restart (reads 0), 2 auto_relock, 3 band_ovr, 4 icp_ovr, 5 trim_ovr | 0x05 |
| 1 | DIV | 1:0 a, 2 m4 | 0x02 (N = 14) |
| 2 | BAND | 2:0 override value; reads the band in use | 4 |
| 3 | ICP | 2:0 override value; reads the code in use | 3 |
| 4 | TRIM_I | 5:0 override value; reads the code in use | 32 |
| 5 | TRIM_Q | 5:0 override value; reads the code in use | 32 |
| 6 | STATUS | 0 locked, 1 lol, 2 cal_fail, 3 ref_lost, 4 ready, 5 err | 0 |
| 7 | COUNT | 6:0 last count of the frequency counter | 0 |

lol, ref_lost and err are sticky and cleared by writing 1. A DIV write with m4 = 1 and a other
than 0 (N above 16) is refused and sets err. An accepted DIV write, or a restart, searches the
band again without the start wait; during the start wait a DIV write just sets N for the search
to come.

## Sequence

| step | what the logic does | cycles |
|---|---|---|
| start | hold at vmid, divider running, band 4, bias_fast high | START_WAIT |
| band search | up to four counts: 8 cycles to settle, a 32-cycle gate, 6 cycles of hand-over | 4 x 46 |
| tie | the tie moves one level a count toward the target; 8 cycles to settle, a 64-cycle gate, 6 cycles of hand-over; one level more and one more count if that count is above 64 or 2 or more below | 78 (156) |
| icp | code from `labon_icp_table` at the kept band and its vmid count | 1, or until PUMP_WAIT |
| close | div_rst high for one cycle, released on a rising ref edge; hold released two cycles later, or four or six when fb was already high at the ref edge after the release (each time the tie dips one level for one cycle and comes back for one) | 3 (5, 7) |
| acquire | lock after 32 cycles in a row with neither window flag; 300 cycles without lock set cal_fail | up to 300 |
| locked | locked and track high; count checks back to back | |
| trim | six SAR decisions, then ready; then one LSB after two agreeing decisions, a reversal no sooner than REVERSE_WAIT after the last move | 6 x DECIDE_TIME |

The search is binary from code 4 and keeps a bit while the trial counts 32 or more (fb at or
above the reference). It then counts the neighbour of the last trial across the target (one code
slower if the last trial counted 32 or more, one faster otherwise) and keeps whichever count is
nearer 32, the lower code on a tie. For example, with band k counting 44 - 3k the trials are
4 (32), 6 (26), 5 (29) and the neighbour 4 (32), and band 4 is kept. A search whose last three
trials end on code 7 still fast takes three counts.

An end band that counts more than 2 on the wrong side at vmid (band 0 below 30, band 7 above
34) is counted once more, with hsel moving the pump's tie to the window side of the target (vhi
for band 0, vlo for band 7). cal_fail is set only if that count is still more than 2 on the
wrong side; otherwise the end band is kept and its tie step starts from that level. The bands
reach 20 to 25 % past vmid, so a count at vmid alone refused parts that lock (failure note on
the end band). cal_fail leaves hold at vmid, and lock is never reported. The extra count costs
46 cycles, only on these starts.

Tracking would toggle between the two codes around a balance every few decisions, because the
detector has one threshold and reads code k low and k+1 high every time. Each toggle moves an
output edge by about 2 ps at a few hundred kHz, inside the jitter band. So a tracking move that
reverses the last one waits until REVERSE_WAIT cycles have passed since that move, and a move the
same way is taken at once. At balance a code reverses once a millisecond at most (500 Hz), and
steady drift is still followed two decisions a step. The cost is that a duty that turns round
just after a move is followed up to 1 ms late, one step off meanwhile.

The loop is closed from a tie that the kept band's count chooses, not from vmid, because the
search leaves the band up to half a band step plus one count (9.5 %) off its target at vmid, and
the first fb period after the close then carries the whole of it. The tie's ladder has nine
levels 50 mV apart. Read off the tuning tables of the committed parameter files (straight lines
between their points), one level moves the ring by 1.3 to 3.9 %, with a median of 3.1 % at tt,
2.3 % at ss and 3.5 % at ff, close to the 3.1 % of one count, so the tie moves one level a count,
clamped to vlo and vhi. For example, band 4 counting 34 at vmid is counted again at level 2
(0.75 V). The second count runs over 64 cycles, twice the search's gate, for a resolution of
1.6 %, and lasts about three times R2 C2 (0.51 us), so C2 has followed the tie before hold is
released and vcp does not fall back toward the old level. A count above 64, or 2 or more below
it, moves the tie one level more and counts once more. The rule leans slow because of the hazard
below: a close a little slow starts the loop a little late, while one a little fast can slip the
PFD by a cycle. The pump code table keeps its vmid index.

The close has a hazard of its own. While div_rst is high, the ref edges set UP in the PFD and
nothing resets it, so UP is already high when the first fb edge comes. A first fb edge that comes
more than the PFD's reset time (about 0.2 ns) before the next ref edge only clears that stale UP,
and the ref edge then sets UP again. From there the PFD pairs each ref edge with the next cycle's
fb edge, UP stays on for most of every cycle, and at release the pump drives the ring about 10 %
fast until the loop has slipped a cycle (5 to 8 ns of phase error). The divider's first period
alone can put that edge 0.3 to 0.5 ns early (14.66 ck periods for N = 15 at tt). So the logic
samples fb at that ref edge: fb already high means the edge came early, and the tie is dropped
one level for one cycle and restored for one more before hold is released, which moves fb 0.3
to 0.8 ns later, after its ref edge. If fb is still high at the edge after the dip, the dip is
repeated once.

While locked, lol is set on two flagged cycles out of the last four, or on a count outside
31 to 33. With auto_relock the band is searched again; without it the loop stays closed and
unlocked until a restart.

The pump code table is indexed by band and by the vmid count of the kept band, binned as
count - 32 clamped to -4..+3; a band override reads it at count 32. `rtl/labon_icp_table.sv` is
generated by `model/icp_table.sh` (`make icp-table`) from `labon_model table` over the parameter
files of tt, ss and ff: each entry is the code whose gain Icp R2 Kvco / N, where it lies
farthest from the middle of 0.6 to 1.45 of nominal over the three corners and the counts the
entry serves, lies nearest it.

## Clock domains

clk_ref and fb are unrelated clocks, and timing must treat them as asynchronous groups. Every
crossing is listed here.

| from | to | signal | scheme |
|---|---|---|---|
| ref (falling edge) | fb | counter gate | one flop; the gate moves half a reference period from fb edges in lock, and a late sample only moves a search count by one |
| fb | ref | counter done | toggle through two flops |
| fb | ref | count (7 bits) | read only after done has crossed, while it stands still |
| ref | fb | watchdog count | 3-bit Gray code through two flops |
| ref | fb | watchdog acknowledge | two flops |
| fb | ref | lost | two flops into the sequencer |
| fb | outputs | lost | directly into hold, locked, ready, lol and ref_lost, because the ref domain stops with the reference |
| PFD, detectors | ref | win_up, win_dn, dhi_i, dhi_q | two flops |

The counter takes a count only if done returns within the hand-over, which holds for fb down to
about 29 MHz; a slower or silent fb counts 0, which the search reads as too slow.

## Verification

`benches/logic/run.sh` is the bench `logic` of the sign-off configuration. It runs the Icarus
reset test (every input unknown in reset, random with a fixed seed after it, every output
checked for X or Z over 1000 cycles), Verilator's lint, Yosys with read_slang mapped to
sky130_fd_sc_hd at tt (latch cells, logic loops and warnings counted), and the unit testbench.
The reset test and the unit testbench run once more on the synthesised netlist with the kit's
cell models. For the unit testbench that netlist keeps the three nets it watches (count_valid,
count, check_running), which costs a few cells against the netlist whose figures are printed.
The unit testbench drives the logic from a behavioural stand-in for the loop (a fixed fb count
per band while the pump is held, fb locked to ref or never locking once the loop is closed), so
it checks the logic's own sequences and not the loop. Each case prints PASS or FAIL with its name. `make logic` runs the same script
in a scratch folder under build, and `make logic-test` runs it on copies with planted slips
(a latch, an incomplete always_comb, a register without reset, the search stepping the wrong
way, a syntax error), each of which must move its figure or fail the bench.

## The logic around the loop model

The bench's last part closes the loop: the Verilated labon_ctrl drives the loop model and the
model drives it back, edge by edge (`benches/logic/loop_bench.cpp`, with the register bus, reset
pulse, clock skew and duty model in `harness.cpp`). The model runs from the parameter files that
the model bench's block decks give at tt, ss and ff, plus ff at 125 C for the warming case. They
are generated files in `tests/cases/logic`, each naming its command on its first line, and
`make logic-tables` writes them again through `signoff sim ... model` at each corner. That takes
ngspice six to ten CPU-minutes a corner, so CI reads the committed files and the bench needs no
corner of its own. After a change to the ring, pump, filter, detector or divider the files must
be generated again.

Every case prints PASS or FAIL with its name, and a failed case lists what it missed. The bench
prints `failures` (failed cases) and `impossible_search_flagged` (impossible searches that ended
with cal_fail and never reported lock). It fails and prints neither when it cannot build, cannot
read a parameter file or does not finish.

Most cases end in the same lock check. The lock flag must come within 15 us of the start, with no
cal_fail, on a band that holds the target between 0.45 and 1.25 V. Over the last microsecond fb
must give as many edges as the reference and its mean period must be within 0.1 % of it, and
vctrl must be inside the window.

| case | what it does | passes when |
|---|---|---|
| band_gap_C_K_K+1 | target halfway (geometric) between the vmid frequencies of bands K and K+1, reference set to target / N with N nearest 50 MHz | lock check, band K or K+1 kept |
| impossible_search_C_slow_ring, _fast_ring | every tuning curve scaled so band 0 at 1.25 V reaches only 0.85 x 800 MHz (N = 16), or band 7 at 0.45 V is still 1.15 x 600 MHz (N = 12) | cal_fail, never locked, the end band kept, hold stays set |
| acquire_timeout_tt | pump currents scaled by 0.001, so the loop closes and cannot pull in | cal_fail 299 to 305 cycles after hold released, never locked, hold set again |
| end_code_0_C, end_code_7_C | target where band 0 counts 30.5 (band 7 counts 33.5) at vmid, eight start phases of the reference and of the divider's first edge | lock check on the end band at every phase |
| count_window_slowest_fb_ss, count_window_fastest_fb_ff | N = 16 at ss and N = 12 at ff; the divider's first edge moved in eighths of an fb period and the logic's clock skewed by 0 to 0.75 of a period against the PFD's reference, across the gate's edges | every count equals the fb edges inside its gate (one more or less only where an fb edge is within 0.1 ns of a gate edge), lock check, no lol and no drop once locked |
| div_write_locked_tt | locked at N = 14, DIV written to N = 16 | N changes and lock drops at once, lock check within 15 us of the write |
| div_write_refused_tt | locked at N = 14, DIV written with N = 17 | STATUS.err set by the write and not before, N stays 14, lock kept, no lol |
| reset_mid_search_tt | rst_n low for 3 cycles during the second count, N = 16 written again after it | outputs in their reset state, lock check from the release |
| close_step_C | every N from cold start | lock check, first fb edge after the close and the first three fb edges after hold is released each within 1 ns of its reference edge (each N's errors are printed on a comment line) |
| duty_moving_tt | duty before trim 52 % (I) and 48.6 % (Q), trim step 0.4 %; one microsecond after ready both move 1.2 % apart over 4 us | within 1.5 steps of 50 % at ready and 6 us after the move, except an output whose move reverses its last tracking move (I, whose first tracking move went up), which must keep its code for 50 000 cycles from that move and be within 1.5 steps 6 us after, codes moved, lock and ready kept |
| duty_steady_tt | duty before trim 51 % (I) and 49 % (Q), half a step from a code on each side, held for 2 ms after ready | at most one reversal of each code, codes only those two, lock and ready kept |
| reference_stop_tt | reference stopped for 2 us while locked, then restored | 0.3 us into the stop locked and ready low, lol, ref_lost and hold set; vctrl within 0.1 V of vmid at the end of the stop; lock check after the restore, ref_lost still set |
| bias_late_C | ring frequency ramps linearly from zero to its final value over the first 2 us, every N | lock check |
| warming_ff_-40_to_125 | locked at ff (-40 C), then the ring's frequency moved over 20 us by the ratio of its ff curves at 125 C and -40 C at the kept band and vctrl, every N | no lol or lock drop, band unchanged, lock check at the end |

The drift in the warming case comes from the model bench's ring deck at ff, run once at the
corner's -40 C and once at 125 C, the same crossing the drift bench takes. The bench prints the
drift it applied for each N.

The reference stop, the late bias and the warming need the loop model to stop its reference and
to scale the ring's frequency over a run (`Loop::stop_reference`, `Loop::set_frequency_scale`).
Where the model has neither, those cases fail with "could not run" in their miss.
