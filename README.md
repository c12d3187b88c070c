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
                          |     ^                                                               |
                          |  [pcount] <--pout-- [presc45] <--ck-- [divbuf] <-- tap 1            v
                          |  [scount] ---mc--->                       [ring + 3-bit band bank] <-- band
                          |                                  tap 0 --> [outbuf I] --> clk_i (100 fF)
                          v                                  tap 2 --> [outbuf Q] --> clk_q (100 fF)
                  control logic <-- dhi_i, dhi_q -- [dutydet I, Q]     tap 3 --> [tapload]
                  (not built yet)       [bias] beta multiplier with start-up feeds every block
```

## Results

Every figure below comes from `signoff run signoff/labon.toml` as CI runs it, on the
schematics with estimated wire loads (nothing is drawn yet, so no figure is from an extracted
layout, and the model is not built yet, so none is from the model). The loop figures are from
the transistor loop bench (`benches/loop/run.sh`): every analog block on transistors, N = 14
(M = 3, A = 2, so both prescaler moduli act), started from a preset band and vctrl with fb
about 5 ns ahead of the reference, and run for 2 us. Power is from a second run at N = 16,
800 MHz, both outputs into 100 fF.

| row | figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|---|
| lock_typical, lock_corners | loop.locked_cycles | at least 20 | 73 | 86 | 72 | transistor loop, schematic |
| power | loop.power_mw | at most 14 mW at tt | 5.41 | | | transistor loop at 800 MHz, schematic |
| ref_spur | loop.spur_dbc | at most -35 dBc at ss | -75.5 | -83.6 | -76.3 | vctrl ripple in lock through the measured Kvco, schematic |
| static_phase (stretch) | loop.static_phase_ps | at most 50 ps at ss | -37.9 | -47.1 | -8.3 | last 20 cycles of the loop run, schematic (not yet extracted) |
| range_low | osc.cover_lo_mhz | at most 600 MHz | 454.8 | 391.1 | 589.9 | osc bench, schematic |
| range_high | osc.cover_hi_mhz | at least 800 MHz | 1210.2 | 988.4 | 1559.5 | osc bench, schematic |
| band_overlap | osc.overlap_min_pct | at least 10 % | 67.1 | 48.2 | 74.2 | osc bench, schematic |
| quadrature, duty_after_trim | | | | | | pending: benches not built |
| bandwidth, phase_margin, lock_time, jitter, model_agreement | | | | | | pending: the model is not built |
| logic_bench, impossible_search, reset_known, flow rows | | | | | | pending: the logic is not built |

The blocks' own benches add rows of the project's own (divider ratio for every N, pump current
and match, Icp R2 over corners, bias settling, PFD reset overlap and window flags, trim range and
step, tap-load match, band drift). All are met except four, which stand in `signoff/pending`
with their figures: the ring bias current at the temperature ends, the trim's top end at ff and
its step at ss, and the band drift with the band frozen. `build/signoff/labon/spec/table.md` has
the whole table after a run.

![Tuning curves](doc/plots/tuning.png)

![Lock transient at tt](doc/plots/lock_tt.png)

The plots are made by `make plots` (`doc/plots/make_plots.py`) from a sign-off run's folders.

### Notes on the first loop

The ring's gain came out at about 0.55 of f per volt (389 MHz/V at 700 MHz, tt), not the 0.3
that the filter was planned for, so the loop runs at pump code 0 (40 uA), which brings the
loop gain back to about 1.1 times nominal (R2 is 8.56 kohm, 7 % above plan). The first fb
edge after div_rst comes a few VCO periods early because the prescaler runs through the
reset, so the bench sends its first reference edge after that fb edge and the phase step is
about 5 ns. The same loop closed on behavioural blocks (`make loop-behav`, ideal pump, XSPICE
PFD and a phase-integrating VCO) locked with the same filter before the transistor blocks
went in.

## Running it

The project needs ngspice, the sign-off command `signoff` (installed on the design machines;
the project never edits it), g++ and make, and the SKY130 PDK under `$PDK_ROOT`. `.ci/run`
installs what a fresh machine lacks of these and fails plainly where something cannot be had.

```
make loop    # the whole transistor loop at tt: lock at N = 14, then power at 800 MHz
make test    # measurement tests, then `signoff run` on every configuration in signoff/
```

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which
`make test` prints at the end. That list holds every row of the specification not yet met and
every part not yet built.

### Run times

On this project's 8-core machine CI (`.ci/run`, which prints both figures at its end) took
39 minutes of wall time (2330 s) and 144 minutes of CPU time in all. The transistor loop
bench is the longest single job, each corner on one core:

| corner | settling run (2 us, N = 14) | whole bench | what else the bench runs |
|---|---|---|---|
| tt | 21.0 min | 35.4 min | band sweep, refined sweep, 1 us locked run at 800 MHz for power |
| ss | 18.3 min | 21.1 min | band sweep, refined sweep |
| ff | 24.5 min | 27.9 min | band sweep, refined sweep |

The settling run, the whole transistor deck from preset to lock, stays under 30 minutes at
every corner. The loop bench at tt takes over 30 minutes in all, because of the power run that
follows it. On a 2-core machine CI needs about half its CPU time in wall time (about 75
minutes), inside its 120-minute limit.

## Repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block; `labon_pll.sp` wires the loop |
| `benches/` | ngspice testbenches; `benches/loop/` holds the transistor loop bench and the behavioural loop |
| `meas/` | `labon_measure`, the C++ waveform measurements, and its tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, a note for each design failure met, and the plots |
| `tests/` | test inputs written here (`cases/`) and the planted faults (`faults/`) |
