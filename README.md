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

RESULTS_TABLE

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

CPU_TIMES

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block; `labon_pll.sp` wires the loop |
| `benches/` | ngspice testbenches; `benches/loop/` holds the transistor loop bench and the behavioural loop |
| `meas/` | `labon_measure`, the C++ waveform measurements, and its tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and a note for each design failure met |
| `tests/` | test inputs written here (`cases/`) |
