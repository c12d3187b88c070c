# duty bench: the I and Q searches in one transient cost over twice one search

The duty bench now searches both outputs in each sample, as the logic does: two labon_outbuf instances driven like taps 0 and 2 of the ring, each with its own labon_dutydet, in one transient. We expected the shared bias, drive and reference clock to keep a sample well under twice the CPU time of the single search. It did not.

Run back to back on the same machine at tt, sample 1, with the sign-off's ngspice start-up file, the single search took 59.9 CPU-seconds and the paired one 143.8, a factor of 2.4. The ten samples of `signoff sim signoff/labon.toml duty --corner tt` took 112.6 to 167.0 CPU-seconds each (23.3 CPU-minutes in all), and the ten at ss 95.4 to 166.9 (22.4 in all), on a machine that other runs shared.

The transient's own counts show where it goes:

| deck | equations | time points | iterations | transient CPU (s) |
|---|---|---|---|---|
| I only | 877 | 19809 | 77305 | 58.7 |
| I and Q | 1452 | 22723 | 94669 | 141.4 |

The second search adds only about 15 % more time points and 22 % more Newton iterations. The cost per iteration is what grows. In a scratch copy stopped after the first step, the matrix load took three quarters of the transient and 1.49 ms an iteration against 0.66 ms, 2.3 times as long for 1.66 times the equations. We have not found why. One guess is that under mismatch each kit device instance carries its own model data (the program's size grew from 117 to 184 MB), so the load loop works through a larger set of data than the device count suggests. The solver makes no difference: `option klu` in a scratch copy gave the same time as the default.

No fix yet. The step length (the detector's decision time plus 15 %), the six steps and the 40 ps ceiling are set by what the search must resolve, so none of them is cut. At the measured ratio the 30 searches in CI come to about 70 CPU-minutes instead of 29, which would take CI from 152 to about 193 CPU-minutes.
