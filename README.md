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
commit 8e8a1e5 (the run times below), on the schematics with estimated wire loads. Nothing is
drawn yet, so no figure is from an extracted layout. The source column says whether a figure
comes from the transistor schematic or from the C++ loop model, whose parameters the model bench
measures on the schematic blocks at the same corner.

The loop bench (`benches/loop/run.sh`) runs the specification's two-run form, because the whole
transistor loop from preset to a settled tail took 32 to 36 CPU-minutes a corner. The settling
run closes the loop at N = 14 from a preset band and vctrl with fb about 3.7 ns ahead of the
reference. Its reference buffer, detector, pump, filter and bias are transistors, at the pump
code the logic's table gives for the preset's band and count, and its ring and divider are a
phase integrator on the corner's f(vctrl), the model's curve through the bench's own ring
sweep. lock_typical, lock_corners, model_agreement and ref_spur come from it. The transistor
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
(reference off, div_rst high) over the span of the ten judged cycles and prints the ring's
frequency at the preset against 800 MHz (loop.preset_offset_ppm). The model then replays the
transistor run from its preset (N = 16, band, pump code, vctrl, fb 100 ps late) on the
transistor run's own reference edges, with its ring moved to that frequency, and
loop.tran_mismatch_pct is the largest edge-by-edge gap in phase error as a share of the first
edge's error. This figure sees the ring and divider as transistors, but over ten reference
cycles only, well short of the loop's settling.

| row | figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|---|
| range_low | osc.cover_lo_mhz | at most 600 MHz | 387.5 | 303.7 | 538.6 | osc bench, schematic |
| range_high | osc.cover_hi_mhz | at least 800 MHz | 1060.1 | 830.4 | 1407.9 | osc bench, schematic |
| band_overlap | osc.overlap_min_pct | at least 10 % | 74.3 | 66.0 | 77.4 | osc bench, schematic |
| quadrature | quad.spacing_deg, worst of 10 samples | 86 to 94 deg | 89.5 to 90.8 | 89.5 to 90.7 | 89.6 to 91.0 | ring with its four tap loads at 600 and 800 MHz, schematic |
| duty_after_trim | duty.duty_pct, 10 samples | 48 to 52 % | 50.2 to 50.7 | 50.1 to 50.6 | 50.1 to 50.6 | I output after the detector-driven trim, schematic |
| (before trim) | duty.duty_untrimmed_pct, 10 samples | | 46.7 to 53.7 | 47.2 to 54.7 | 46.2 to 52.7 | the same runs at mid code |
| ref_spur | loop.spur_dbc | at most -35 dBc at ss | (-60.1) | -64.8 | (-54.7) | settling run, last 24 locked cycles, schematic; judged at ss |
| bandwidth_low | model.bw_min_mhz | at least 1 MHz | 1.26 | 1.05 | 1.39 | model, every N and band, at the code the logic's table gives |
| bandwidth_high | model.bw_max_mhz | at most 4 MHz | 3.27 | 1.90 | 3.90 | model, every N and band |
| phase_margin | model.pm_min_deg | at least 50 deg | 57.6 | 60.7 | 56.0 | model, every N and band |
| lock_time | model.lock_time_us | at most 15 us | 7.08 | 8.16 | 6.72 | model, cold start, every N and 8 phases |
| jitter | model.jitter_ps | at most 12 ps at tt | | | | pending: the noise estimate is not built |
| power | loop.power_mw | at most 14 mW at tt | 6.90 | | | transistor run at 800 MHz (800.06 MHz over its last 8 locked cycles), schematic |
| lock_typical, lock_corners | loop.locked_cycles | at least 20 | 45 | 56 | 38 | settling run (74, 87 and 61 cycles), schematic blocks around the behavioural ring and divider |
| tran_lock | loop.tran_locked_cycles | at least 10 | 10 | 10 | 10 | transistor run, N = 16, schematic |
| tran_correction | loop.tran_kick_agree_share | 1 | 1 (6 edges) | 1 (9) | 1 (1) | transistor run, edges with 60 ps or more of phase error |
| model_agreement | loop.step_mismatch_pct | at most 20 % | 6.63 | 7.34 | 6.66 | model against the settling run's step, same preset |
| logic_bench | logic.failures | 0 | **3** of 47 cases | | | logic bench around the model, tables of tt, ss and ff |
| impossible_search | logic.impossible_search_flagged | at least 1 | 6 | | | logic bench around the model |
| reset_known | logic.reset_x_outputs | 0 | 0 | | | Icarus reset test, RTL (and 0 on the synthesised netlist) |
| flow_drc, flow_antenna, flow_setup, flow_hold | flow.* | | | | | pending: the OpenROAD flow is not built |
| static_phase (stretch) | loop.static_phase_ps | at most 50 ps at ss, extracted | none | none | none | the locked tail still moves, so no figure (see below) |
| ripple_jitter (stretch) | ripple.tie_pp_ps | at most 5 ps | | | | pending: the bench is not built |

Figures in bold miss their limit and stand in `signoff/pending`; a figure in parentheses is
printed at a corner where the specification does not judge it. The logic bench's three misses
are its close_step cases: the prescaler now stops in div_rst, so the first fb edge comes within
a VCO period of N periods after release, but the loop closes from the vmid tie, where the kept
band runs off its target by up to the search's residual (half a band step plus one count), so
the first phase error reaches 1.0 to 1.6 ns at some N at each corner, and 4.3 ns at ss for
N = 16, against 1 ns. The loop's static phase error is not given: after the step the slow R2 C2
mode still moves the settling run's tail by more than 2 ps across the averaging window, and no
single exponential fits it stably, so the bench prints no figure rather than a biased one. In
the transistor run the phase error moves from the planted +106 ps to -80 ps at tt and to
-279 ps at ss over the ten cycles, still inside the lock window, as the loop takes up what is
left of the preset's frequency error. At ff it ends at +35 ps, so only the first edge reaches
the 60 ps of tran_correction. The ring sweeps hold the ring's and the tap loads' bias lines
through start-up and time four periods after release; bands with a low bit still read up to
0.12 % slow there, because their capacitors' lower plates creep back from the start-up step
for hundreds of ns (own pending row `ring_band_plates`).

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
logic's pump code table from the model over those files), `make loop-behav` and `make plots`.

### Run times

On this project's 8-core machine, `.ci/run` on a clean clone with an empty HOME took 1739 s of
wall time (29.0 minutes) and 152.2 CPU-minutes, as it prints at its end (183.2 before the ring
sweeps held their bias through start-up and the model bench took fewer points, and 478.7 before
the benches were sized from what they measure). `make test` ends with the
table below (`benches/run_times.sh`), which adds up each run folder's wall time; every run is
one single-threaded process, eight at a time on eight cores, so a run's wall time is its CPU
time plus what the others took from it (the loop's settling run took 173 CPU-seconds at tt in a
run outside CI and 227 in the CI run of 4ffeed4). Most deck benches also print their own `cpu_s` or `elapsed_s`,
and the loop and model benches print the CPU seconds of each deck.

| bench | runs | minutes |
|---|---|---|
| loop (sweeps, model blocks, settling run, transistor run) | 3 | 43.8 |
| duty (trim search, 10 samples a corner) | 30 | 29.0 |
| quad (10 samples a corner) | 30 | 11.8 |
| model, and the R2 fault | 6 | 20.1 |
| osc, and the two band-bit faults | 9 | 8.5 |
| drift | 3 | 8.1 |
| div, cp, bias, pfd, det, buf, refbuf | 49 | 27.8 |
| logic, and the search-direction fault | 2 | 1.5 |

The transistor run (314 to 395 CPU-seconds a corner), the settling run (213 to 307) and the 30
duty searches (about a CPU-minute each) are the floor of this list, because each is the length
the figure it gives needs. A 2-core machine as fast as this one would take about 76 minutes;
one twice as slow would need about 150, past the 120 minutes that CI must end in there, so
`ci_budget` stays in `signoff/pending`.

## Repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block; `labon_pll.sp` wires the loop |
| `rtl/` | `labon_ctrl` and its modules, synthesisable SystemVerilog |
| `model/` | `labon_model`, the event-driven C++ loop model around the Verilated logic, and its tests |
| `benches/` | ngspice testbenches; `loop/` the loop bench in two runs, `model/` the model bench, `logic/` the logic's benches |
| `meas/` | `labon_measure`, the C++ waveform measurements, and its tests |
| `common/` | the command-line options that `labon_measure` and `labon_model` share |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the logic and model notes, the block benches at the corner crossings, a note for each design failure met, and the plots |
| `tests/` | test inputs written here (`cases/`) and the planted faults (`faults/`) |
