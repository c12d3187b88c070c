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

Every figure below comes from `signoff run signoff/labon.toml` as CI runs it (RESULTS_RUN), on
the schematics with estimated wire loads. Nothing is drawn yet, so no figure is from an
extracted layout. The source column says whether a figure comes from the transistor schematic
or from the C++ loop model, whose parameters the model bench measures on the schematic blocks
at the same corner. The loop figures come from the transistor loop bench
(`benches/loop/run.sh`): every analog block on transistors, N = 14 (M = 3, A = 2, so both
prescaler moduli act), pump code 3, started from a preset band and vctrl with fb about 3.3 ns
ahead of the reference, and run for a number of reference cycles sized from the measured Kvco.
Power is from a second run at N = 16, 800 MHz, both outputs into 100 fF, taken over 10 locked
cycles with ck within 0.1 % of 800 MHz. Duty is after trim unless the row says otherwise.

RESULTS_TABLE

The blocks' own benches add rows of the project's own: divider ratio for every N, pump current,
code ratios, mismatch, Icp R2 and settling in the pump, bias currents and settling in their
consumers, PFD reset overlap and window flags at both temperature ends, reference buffer duty,
trim step and reach, tap-load match, detector error and decision time, band drift with the band
frozen, and the logic's lint, synthesis, reset and unit tests. The misses among them stand in
`signoff/pending` with their figures. `build/signoff/labon/spec/table.md` has the whole table
after a run.

![Tuning curves](doc/plots/tuning.png)

![Lock transient at tt](doc/plots/lock_tt.png)

The plots are made by `make plots` (`doc/plots/make_plots.py`) from a sign-off run's folders.

### Notes on the loop

The ring's gain at vmid is about 0.66 of f per volt at tt, about twice what the filter was
first planned for, so the pump was re-centred: code 3 gives 35.8 uA at tt and the codes run
from 0.55 to 1.6 times that. The ring's reference current is compensated in temperature (8 uA
from the beta multiplier plus 12 uA that falls with temperature), so a band chosen anywhere in
-40 to 125 C and 1.71 to 1.89 V still holds its target everywhere else. The first fb edge after
div_rst comes one to two VCO periods early, because the prescaler runs through the reset; the
bench places its first reference edge from that measured offset. The same loop closed on
behavioural blocks (`make loop-behav`) locked with the same filter before the transistor blocks
went in.

The model (`model/`, described in `doc/model.md`) runs the Verilated `labon_ctrl` in an
event-driven loop whose filter and VCO phase are solved exactly between edges. It re-runs the
transistor loop's phase step from the same preset, and its bandwidth, phase margin and lock
time rows cover every N, every band that holds N x 50 MHz, and eight start phases. The logic is
described in `doc/logic.md`.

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
