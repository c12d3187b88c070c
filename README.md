# Labon

Labon is a 600 to 800 MHz integer-N charge-pump PLL for SKY130 at 1.8 V (+-5 %, -40 to 125 C).
It multiplies a 50 MHz reference by N = 4M + A (M of 3 or 4, A from 0 to 3, so N = 12 to 16)
through a pulse-swallow divider built around a 4/5 TSPC prescaler, and drives an I and a Q clock,
90 degrees apart, each into 100 fF, as the forwarded clocks of die-to-die links. Every analog
block is a hand-written SPICE subcircuit on the kit's devices.

```
ref_in --[refbuf]-- ref --+---------------------------+
                          |                           v
                          |    fb ------------->  [pfd] --up,dn--> [cp] --vcp--> [lpf] --vctrl--+
                          |     ^                   | win_up, win_dn  ^ icp, hold, hsel          |
                          |  [pcount] <--pout-- [presc45] <--ck-- [divbuf] <-- tap 1            v
                          |  [scount] ---mc--->                       [ring + 3-bit band bank] <-- band
                          |                                  tap 0 --> [outbuf I] --> clk_i (100 fF)
                          v                                  tap 2 --> [outbuf Q] --> clk_q (100 fF)
                   labon_ctrl <-- dhi_i, dhi_q -- [dutydet I, Q]       tap 3 --> [tapload]
     sequencer, registers, band search and counter, lock detector, duty trim, fb watchdog
                   [bias] beta multiplier with start-up, one output for each consumer
```

## Results

Every figure below comes from `signoff run signoff/labon.toml` as CI ran it on a clean clone of
commit 1316b2c (the run times below), on the schematics with estimated wire loads. No figure is
from an extracted layout. The ring has a first drawing (`layout/labon_ring.py`, judged by
`signoff/labon_ring.toml`): DRC is clean in the kit's KLayout deck and in Magic's full rules,
and LVS waits for the schematic's wire loads to come out (a scratch copy without them matched).
Extracted, that drawing runs at about 0.56 of the schematic, so it is not yet in the loop
(failure note on the extracted ring's speed). The source column says whether a figure comes from
the transistor schematic or from the C++ loop model, whose parameters the model bench measures
on the schematic blocks at the same corner.

The loop bench (`benches/loop/run.sh`) runs the specification's two-run form, because the whole
transistor loop from preset to a settled tail took 32 to 36 CPU-minutes a corner. The settling
run closes the loop at N = 14 from a preset band and vctrl with fb about 3.3 ns ahead of the
reference at the detector. Its reference buffer, detector, pump, filter, bias and counters
(labon_pcount and labon_scount, so fb reaches the detector through its own output stage) are
transistors, at the pump code the logic's table gives for the preset's band and count, and its
ring and prescaler are a phase integrator on the corner's f(vctrl), the model's curve through
the bench's own ring sweep. lock_typical, lock_corners, model_agreement and ref_spur come from it. The transistor
run then closes the whole transistor loop at N = 16, 800 MHz, started in lock with fb 100 ps
late, for ten counted reference cycles. It gives tran_lock (cycles within 0.5 ns that hold 16
ck periods), tran_correction (edges with 60 ps or more of error at which the pump moves vcp the
correcting way) and, at tt, power over its last eight cycles, both outputs into 100 fF, with ck
within 0.1 % of 800 MHz. Duty is after trim unless the row says otherwise.

The two agreement rows see different parts of the loop. model_agreement compares the model with
the settling run, whose ring and divider are a phase integrator on the model's own f(vctrl)
curve, so it checks the detector, pump, filter and bias only. Whatever the ring or divider does
that the curve misses is the same on both sides and cannot fail it. tran_agreement compares the
model with the transistor run. The bench runs the same deck once more with the loop held open
(reference off, div_rst high) over the first five of the ten judged cycles and prints the ring's
frequency at the preset against 800 MHz (loop.preset_offset_ppm). The model then replays the
transistor run from its preset (N = 16, band, pump code, vctrl, fb 100 ps late) on the
transistor run's own reference edges, with its ring moved to that frequency, and
loop.tran_mismatch_pct is the largest edge-by-edge gap in phase error as a share of the first
edge's error. This figure sees the ring and divider as transistors, but over ten reference
cycles only, well short of the loop's settling.

model_agreement could not see how much charge the detector and pump deliver per ps of skew. It
divides its largest gap by the settling run's step of about 3.3 ns, and over such a step the pump
runs at full current for nanoseconds, where charge and pulse width agree. Near zero skew the
detector and pump deliver 1.55 to 1.78 times the pump's DC current per ps (failure note on the
extra charge near zero skew), an extra charge of about 1.4 fC a cycle against the roughly 110 fC
of the step, so a 30 % error in the loop's small-signal gain moved the settling tail by under
1 % of the step. The model bench now measures the charge against skew at each corner with the
loop's own edges at the detector, and the model takes it as a table: each cycle of the event
model delivers the table's charge at that cycle's skew, and the linear analysis, the pump code
table and the jitter estimate take the table's slope where the charge is zero. The loop bench
checks that slope against the ten-cycle transistor run's own filter charge and phase error
(loop.inloop_table_ratio). Neither agreement row is eased.

| row | figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|---|
| range_low | osc.cover_lo_mhz | at most 600 MHz | 386.6 | 303.4 | 536.6 | osc bench, schematic |
| range_high | osc.cover_hi_mhz | at least 800 MHz | 1055 | 829.0 | 1397 | osc bench, schematic |
| band_overlap | osc.overlap_min_pct | at least 10 % | 73.7 | 66.3 | 77.1 | osc bench, schematic |
| quadrature | quad.spacing_deg, worst of 10 samples | 86 to 94 deg | 89.4 to 91.1 | 89.5 to 90.9 | 89.2 to 91.3 | ring with its four tap loads at 600 and 800 MHz, schematic |
| duty_after_trim | duty.duty_pct, 10 samples | 48 to 52 % | 50.2 to 50.8 | 50.0 to 50.9 | 50.4 to 50.7 | the worse of I and Q, both trimmed in one deck by their own detectors, schematic |
| (I and Q) | duty.duty_i_pct, duty.duty_q_pct | | 50.2 to 50.8, 50.0 to 50.8 | 49.8 to 50.5, 50.0 to 50.9 | 50.1 to 50.7, 50.2 to 50.7 | the same runs |
| (before trim) | duty.duty_untrimmed_pct, 10 samples | | 46.7 to 53.7 | 47.2 to 54.7 | 46.1 to 52.7 | the same runs at mid code, I output (Q: 46.2 to 53.5, 46.5 to 54.2, 45.8 to 52.6) |
| ref_spur | loop.spur_dbc | at most -35 dBc at ss | (-69.6) | -75.4 | (-71.0) | settling run, last 24 locked cycles, schematic; judged at ss |
| bandwidth_low | model.bw_min_mhz | at least 1 MHz | 1.40 | 1.15 | 1.77 | model, every N and band, at the code the logic's table gives, with the detector's measured gain |
| bandwidth_high | model.bw_max_mhz | at most 4 MHz | 3.48 | 2.54 | 3.20 | model, every N and band |
| phase_margin | model.pm_min_deg | at least 50 deg | 57.0 | 58.7 | 58.1 | model, every N and band |
| lock_time | model.lock_time_us | at most 15 us | 8.10 | 10.56 | 8.06 | model, cold start, every N and 8 phases |
| jitter | model.jitter_ps | at most 12 ps at tt | **14.4** | | | model estimate, worst over every N and band (N = 14, band 4 at tt); `make jitter-corners` was not run on this change |
| ring_bias_noise | model.ring_bias_margin_db | at least 10 dB | 15.4 | | | model, the free ring's device noise over its bias line's at 1 MHz |
| power | loop.power_mw | at most 14 mW at tt | 6.87 | | | transistor run at 800 MHz over its last 8 locked cycles, schematic |
| lock_typical, lock_corners | loop.locked_cycles | at least 20 | 50 | 67 | 39 | settling run (92, 113 and 79 cycles), schematic blocks around the behavioural ring and prescaler |
| tran_lock | loop.tran_locked_cycles | at least 10 | 10 | 10 | 10 | transistor run, N = 16, schematic |
| tran_correction | loop.tran_kick_agree_share | 1 | 1 (1 edge) | 1 (2) | 1 (10) | transistor run, edges with 60 ps or more of phase error |
| model_agreement | loop.step_mismatch_pct | at most 20 % | 1.81 | 1.74 | 1.99 | model against the settling run's step, same preset and reference edges |
| tran_agreement | loop.tran_mismatch_pct | at most 20 % | 8.30 | 12.34 | 4.25 | model's replay of the transistor run from its preset, with the measured offset |
| (preset offset) | loop.preset_offset_ppm | | -481 | -103 | -1506 | the transistor deck with the loop held open, over the first five judged cycles |
| logic_bench | logic.failures | 0 | **5** of 48 cases | | | logic bench around the model, tables of tt, ss and ff |
| impossible_search | logic.impossible_search_flagged | at least 1 | 6 | | | logic bench around the model |
| reset_known | logic.reset_x_outputs | 0 | 0 | | | Icarus reset test, RTL (and 0 on the synthesised netlist) |
| flow_drc, flow_antenna, flow_setup, flow_hold | flow.* | | | | | pending: the OpenROAD flow is not built |
| static_phase (stretch) | loop.static_phase_ps | at most 50 ps at ss, extracted | none | none | none | the locked tail still moves, so no figure (see below) |
| ripple_jitter (stretch) | ripple.tie_pp_ps | at most 5 ps | | | | pending: the bench is not built |

Figures in bold miss their limit and stand in `signoff/pending`; a figure in parentheses is
printed at a corner where the specification does not judge it. Three of the logic bench's five
misses are its close_step cases. The loop closes from a tie that the search's final count
chooses, counted again over 64 cycles, but 9 of the 15 closes (five N at three corners) still
put an edge more than 1 ns from its reference within the first three cycles after hold release,
the worst 4.5 ns at ss for N = 16, where band 0 at the top tie level reaches only about 760 MHz.
end_code_7_ss came with the parameter files of the ring whose band plates are held: its close in
band 7 takes about 2.8 us longer than with the files before, and it locks after 16.2 to 18.8 us
against 15 us. band_gap_ss_5_6 locks after 15.07 us; it came with the code table regenerated on
the detector's measured gain, which puts most entries at code 0. The jitter estimate misses by
2.4 ps, and the ring's own devices give most of it (see below). The loop's static phase error is
not given: after the step the slow R2 C2 mode still moves the settling run's tail by more than
2 ps across the averaging window, and no single exponential fits it stably, so the bench prints
no figure rather than a biased one.

### Detector and pump

The model does not take the pump's charge per cycle as its DC current times the pulse width.
Near zero skew labon_pfd into labon_cp delivers 1.55 to 1.78 times the DC current per ps, and
the DC current only past about 300 ps, for two reasons in the circuits as drawn: the pump's
source nodes are still recovering from the switch-over when a locked pulse ends, so the pulse
ends on 1.5 to 2 times the DC current, and the later flop's y node has not finished falling when
the reset arrives, so the later pulse ends early. Removing either moved the zero-skew charge the
wrong way at one corner or more, so both blocks stay as drawn (failure note on the extra charge
near zero skew). The model bench measures the charge against skew at each corner in one
transient (benches/model/run.sh, the detector deck): ref through labon_refbuf loaded by the
detector and both duty detectors, fb through labon_pcount's own last two stages with
labon_scount's input on it, labon_cp at code 3 on its own labon_bias, vcp held at 0.9 V, skews
in 10 ps steps within 60 ps and out to 300 ps, and cycles near zero skew at 0.6 and 1.2 V. The
model interpolates that table for every code, scaled by the code's DC current, and continues it
with the DC slope past its ends. fb's output stage in labon_pcount is now one inverter with its
reset gated a stage earlier, so fb reaches the detector with ref's edge.

| figure (schematic, CI run of 1316b2c) | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| slope at zero charge over the DC current | | | 1.72 | 1.78 | 1.55 |
| DC current of code 3 at 0.9 V (uA) | | | 35.8 | 28.8 | 44.7 |
| skew of zero charge at 0.9 V (ps) | | | -1.2 | -7.0 | +6.2 |
| charge at zero skew at 0.6, 0.9 and 1.2 V (fC) | | | -0.22, 0.07, 0.75 | -0.45, 0.36, 0.60 | -0.35, -0.43, 0.82 |
| largest static phase over the lock points (ps, model) | | | 12.1 | 11.7 | 11.6 |
| the loop's edges less identical edges, at zero skew (fC) | edge_charge | -0.2 to 0.2 | -0.086 | -0.100 | -0.068 |
| the table against held-out skews of +-13, 45 and 200 ps (%) | detector_heldout | at most 3 | 0.52 | 0.54 | 1.78 |
| codes 0 and 7 near zero skew against the table's ratio (%) | detector_code0, detector_code7 | -8 to 8 | 1.5, -2.9 | -0.3, -1.7 | 2.4, -3.2 |
| the transistor run's in-loop slope over the table's | inloop_slope | 0.9 to 1.1 | 1.02 | 0.97 | 1.07 |
| fb's rising edge less ref's at the detector, -40 and 125 C (ps) | pfd_edge_match | -11 to 11 | 0.68, -0.61 | 1.66, -0.64 | 0.58, -1.41 |
| UP and DN both above vdd/2 in lock, -40 and 125 C (ps) | pfd_reset | 150 to 300 | 205.3, 194.6 | 284.4, 246.2 | 156.3, 158.7 |
| ref and fb edges at the detector, transistor run (ps) | | | 99.7, 100.3 | 118.7, 118.7 | 88.9, 89.2 |
| ref and fb edges at the detector, settling run on its 50 ps step ceiling (ps) | | | 110, 101.8 | 124, 124.8 | 99, 95.8 |

model_agreement could not see any of this: over its step of several ns the pump runs at full
current, where charge and pulse width agree (see above). tran_agreement, which missed at every
corner (29.5, 36.8 and 30.0 % in the CI run before this change), now holds at 8.3, 12.3 and 4.3 %. The
pump code table, regenerated on the measured slope with `make logic-tables` and
`make icp-table`, keeps bandwidth and margin at every corner, but 55 of its 64 entries take code
0, so the codes sit at the bottom of their range (own pending row `icp_table`).

Every off band capacitor's lower plate is held at its tap's mean through a minimum PMOS gated by
its bit, so a band no longer depends on how long the ring has run: four periods timed just after
start-up agree with ten timed 60 ns later within 0.007 % at ss for bands 0, 3 and 7 (0.125 % at
band 0 with the plate behind its off switch alone). A first hold of this kind slowed band 0 at
ss by 1.1 % and was taken out; the switches are now folded round their drains, so the held
plate adds almost no junction to the tap (failure note on the band plates).

### Jitter estimate

The jitter row is an estimate from simulated sensitivities and device noise, never a figure
from a transient, whose devices are silent in ngspice. At tt the model bench runs two more sets
of decks at the point where N = 16 locks (`benches/model/noise_ring.sh` and
`benches/model/noise_loop.sh`), and `labon_model jitter` carries each source through its own
transfer function of the loop, with the exact filter and the detector's sampling delay,
integrates from 10 kHz to 25 MHz, and takes the worst over every N and band of the analysis.

The ring's own devices are measured by 20 charge kicks into a tap and 20 into a tail in one
transient, five cycles apart (their impulse sensitivity, with every kick doubled once more to
show the shifts are linear: 1.980 and 1.968 at tt), and by `.noise` at twelve bias points over
the cycle. Thermal noise goes through the sensitivity's rms and flicker through its mean. Every
other source reaches the ring through its own measured gain: the tails' filtered gate line (2.48
GHz/V at tt, 4.8 times the 0.51 GHz/V on vctrl) times `.noise` of labon_bias, the ring's diode and
the line's filter together; vctrl times `.noise` of the filter's resistors with the ring's input;
the pump's current noise, scaled by its on-time in the reset overlap; and the reference buffer,
detector, divider buffer and output buffer as time noise per edge, from `.noise` at their
switching points (found on slow input ramps) over their edges' slew. `doc/jitter.md` gives the
ring's figures and a cross-check against a transient with seeded noise sources, and
`doc/model.md` the equations.

| source (model estimate, tt, N = 14, band 4) | rms jitter (ps) |
|---|---|
| ring devices | 13.56 |
| ring bias line | 4.39 |
| filter and ring input on vctrl | 1.78 |
| pump | 0.79 |
| reference buffer, detector and divider buffer | 0.83 |
| output buffer | 0.18 |
| total (rss) | 14.41 |

The loop's gain now comes from the detector's measured slope, and the code table regenerated on
it runs the loop at a lower pump current than before. Under the old table the same decks gave
11.2 ps, because the loop then ran at 1.55 to 1.78 times the gain the table was centred for and
tracked out more of the ring's noise, but bandwidth_high and phase_margin failed (5.69 MHz and
47.95 degrees at tt).

The ring's devices give about -90 dBc/Hz at 1 MHz from the free-running 800 MHz point, against
about -95 dBc/Hz that the ring's share of the budget needs, and the tails weigh as much as the
taps. The tail's sensitivity has two narrow peaks that 20 kicks sample with two or three points
each, so the ring's share carries about 4 % from where the kicks land (`doc/jitter.md`). Three
scratch attempts on the ring's own noise at tt (longer tail mirrors, every stage device doubled,
sizes 1.5 times) gave 13.5, 10.3 and 13.4 ps, the 10.3 ps only with the tail kicks' linearity
check failing, so no attempt is taken (failure note on the ring noise attempts). The divider's
term is its buffer's edge alone, because the prescaler's and counters' dynamic stages have no DC
switching point for `.noise` (own pending row `divider_noise_stages`). `make jitter-corners`
runs the same estimate at ss and ff outside CI; it was last run on commit bc2d1e3, before the
detector's measured gain, and gave 14.93 ps at ss and 12.93 ps at ff, which no longer stand for
this design. The bias line carried 59.5 nV/rtHz at 1 MHz before
its filter and 3.03 after it, 147 and 7.5 Hz/rtHz of frequency noise.

![Phase noise by source](doc/plots/phase_noise_tt.png)

The plot is made by `make jitter-plot` (`doc/plots/phase_noise.py`) from the model bench's
parameter and noise files of the same CI run.

The blocks' own benches add rows of the project's own: divider ratio for every N, pump current,
code ratios, mismatch, Icp R2 and settling in the pump, bias currents and settling in their
consumers, PFD reset overlap and window flags at both temperature ends, reference buffer duty,
trim step and reach, tap-load match, detector error and decision time, the band step at vmid,
band drift with the band frozen, the first fb edge after div_rst, and the logic's lint,
synthesis, reset and unit tests. The misses among them stand in
`signoff/pending` with their figures. `build/signoff/labon/spec/table.md` has the whole table
after a run.

![Tuning curves](doc/plots/tuning.png)

![Lock transient at tt](doc/plots/lock_tt.png)

The plots are made by `make plots` (`doc/plots/make_plots.py`, which needs matplotlib and is not
part of CI) from a sign-off run's folders; these two are from the same CI run.

### Notes on the loop

The ring's gain at vmid is about 0.66 of f per volt at tt, about twice what the filter was
first planned for, so the pump was re-centred: code 3 gives 35.8 uA at tt and the codes run
from 0.55 to 1.6 times that. The ring's reference current is compensated in temperature (8 uA
from the beta multiplier plus 12 uA that falls with temperature), so a band chosen anywhere in
-40 to 125 C and 1.71 to 1.89 V still holds its target everywhere else. The prescaler stops in
div_rst, so the first fb edge comes within a VCO period of N periods after release; the loop
bench holds div_rst for one reference cycle, as the logic does, measures that first edge in a
short run with the reference held off, and places its reference edge from it. The same loop
closed on behavioural blocks (`make loop-behav`) locked with the same filter before the
transistor blocks went in.

The logic keeps the band whose count at the vmid tie is nearest 32. An end band (0 or 7) that
counts more than 2 on the wrong side there is counted again with the tie at the window side of
the target, because the bands reach 20 to 25 % past vmid, and only then can set cal_fail. The
pump code comes from a table by band and count that the model generates over the tt, ss and ff
parameter files (`make icp-table`), so that the loop gain stays near the middle of 0.6 to 1.45
of nominal at every corner.

The close starts from a tie that the search's final count chooses. The pump's hold tie has nine
levels 50 mV apart over 0.65 to 1.05 V (four hsel bits). As soon as the final count is known the
tie moves one level a count toward the target, about what one count of 3.1 % is worth on the
measured curves, and is counted again over 64 cycles, about three R2 C2, so C2 has followed; a
count that still calls for it moves one level more. A first fb edge that comes before its
reference edge only clears the UP that the reference set during div_rst and would slip the
detector by a cycle, so the logic then dips the tie one level for one cycle first.

The ring follows its tails' gate line about five times harder than vctrl, so labon_ring filters
that line (1.6 Mohm of res_high_po and 5 pF, about 20 kHz) and the logic's bias_fast output
bypasses the filter from reset through the start wait, so its capacitor charges there. While
locked the duty trim tracks one step at a time, but a step that reverses the last one waits
1 ms, so a code at balance toggles at 500 Hz at most, below the jitter band.

The model (`model/`, described in `doc/model.md`) runs the Verilated `labon_ctrl` in an
event-driven loop whose filter and VCO phase are solved exactly between edges. It re-runs the
settling run's phase step from the same preset, and its bandwidth, phase margin and lock
time rows cover every N, every band that holds N x 50 MHz, and eight start phases. The logic is
described in `doc/logic.md`.

## Running it

The project needs ngspice, the sign-off command `signoff` (installed on the design machines;
the project never edits it), g++, make, Icarus Verilog, Verilator, Yosys with its built-in
read_slang, the Eigen headers, and the SKY130 PDK under `$PDK_ROOT`. `.ci/run` installs what a
fresh machine lacks of the Debian packages and fails plainly where something cannot be had.

```
make loop    # the loop at tt: the settling run and the model's step, then the transistor run and power
make test    # measurement and model tests, then `signoff run` on every configuration in signoff/
```

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which
`make test` prints at the end. That list holds every row of the specification not yet met and
every part not yet built.

Other targets: `make model` and `make model-test` (the loop model and its tests), `make logic`
(the logic bench outside sign-off), `make logic-test` (planted slips in copies must move the
logic bench's figures), `make logic-tables` (regenerates the logic bench's parameter files in
`tests/cases/logic/` with ngspice at each corner, not part of CI), `make icp-table` (writes the
logic's pump code table from the model over those files), `make jitter-corners` (the jitter
estimate at ss and ff), `make jitter-check` (the seeded-noise cross-check of the ring's
estimate), `make jitter-plot`, `make loop-behav` and `make plots`.

### Run times

On this project's 8-core machine, `.ci/run` on a clean clone of 1316b2c with an empty HOME took
1942 s of wall time (32.4 minutes) and 90.1 CPU-minutes, as it prints at its end. It runs at
most four benches at a time, because eight single-threaded ngspice runs at once each took about
1.35 times the CPU time of four at once on this machine. The same machine's speed moves a great
deal from day to day: the duty bench, which this change did not touch, took 13.1 run-minutes
here against 29.2 and 47.2 in the CI runs of fb4e69d (149.1 CPU-minutes) and 2a01160 (199.5
CPU-minutes, the slowest run seen). Scaled by the duty bench to that slowest day, this run would
take about 325 CPU-minutes, and scaled by the ratio of 2a01160's whole run on the slowest and
fastest machines seen (199.5 against 62.5) about 290, against the 200 that CI must stay within,
so `ci_budget` stands in `signoff/pending` (failure note on the CI budget). `make test` ends
with the table below (`benches/run_times.sh`): each run folder's wall time, and the CPU time
that each run printed of itself (a deck's `cpu_s`, the model and loop scripts' `model_cpu_s` and
`loop_cpu_s`, the logic tools' time). `make test` on its own uses every core unless it is given
`JOBS=N`.

| bench | runs | wall minutes | CPU minutes |
|---|---|---|---|
| loop (sweeps, model blocks with the detector deck, settling run, transistor run, open run) | 3 | 25.2 | 25.2 |
| duty (I and Q trim walks, 10 samples a corner) | 30 | 13.1 | 13.1 |
| model (the detector deck and its checks, the jitter estimate's decks at tt) | 3 | 12.5 | 12.5 |
| the R2 fault (the model bench again) | 3 | 21.0 | 12.4 |
| quad (10 samples a corner) | 30 | 4.5 | 4.5 |
| drift | 3 | 4.4 | 4.3 |
| pfd (labon_cp on its own bias, labon_refbuf and labon_pcount) | 6 | 2.8 | 2.8 |
| osc, and the two band-bit faults | 9 | 5.9 | 4.0 |
| div, cp, bias, det, buf, refbuf | 43 | 8.6 | 8.1 |
| logic, and the search-direction fault | 2 | 0.9 | 0.9 |

What this change added is the detector deck, about 100 CPU-seconds a run here in nine runs (the
model and loop benches and the R2 fault at three corners), the PFD bench's real drive and load
(2.8 CPU-minutes for its six runs, about 0.7 before) and the settling runs sized on the pump's DC
current (92, 113 and 79 cycles at tt, ss and ff, 71, 81 and 65 when sized on the detector's
slope). The detector deck first took five to seven CPU-minutes a run; it now drives fb through
the counter's own last stages without clocking the counter, reads one cycle a skew past 60 ps,
and leaves its code and identical-edge checks to the model bench, and the old detector deck of
the model bench is gone (failure note on the detector deck's run time).

## Repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block; `labon_pll.sp` wires the loop |
| `layout/` | `labon_ring.py`, the ring's drawing on klayout.db (`make layout` writes `build/layout/labon_ring.gds`) |
| `rtl/` | `labon_ctrl` and its modules, synthesisable SystemVerilog |
| `model/` | `labon_model`, the event-driven C++ loop model around the Verilated logic, and its tests |
| `benches/` | ngspice testbenches; `loop/` the loop bench in two runs, `model/` the model bench, `logic/` the logic's benches |
| `meas/` | `labon_measure`, the C++ waveform measurements, and its tests |
| `common/` | the command-line options that `labon_measure` and `labon_model` share |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the logic and model notes, the block benches at the corner crossings, a note for each design failure met, and the plots |
| `tests/` | test inputs written here (`cases/`) and the planted faults (`faults/`) |
