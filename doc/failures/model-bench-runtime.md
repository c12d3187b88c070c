# Model bench: 450 to 535 CPU-seconds a corner

The model bench took 450 to 535 CPU-seconds a corner in CI, and runs six times there (three corners, and again for the R2 fault). Most of it went to the two ring sweeps (about 320 s for 52 points at tt), then the divider deck (91 s) and the pump deck (81 s).

The ring sweeps ran 36 ns a point and now stop at the last timed edge, as described for the osc testbench.

Every DC point of the pump deck went through gmin stepping (105 times at tt, for 104 points and the first operating point), because plain Newton from the previous point never converges on the two bias blocks within its iteration limit, so each point first spent about a hundred iterations failing. The deck now sets `noopiter`, which starts every point in gmin stepping and gives the same currents to the last printed digit at less than half the CPU time. The filter deck's operating points do the same. The pump currents move by about 1 % over the control window, so the sweep now steps vcp by 0.2 V instead of 0.1 V, which interpolates them to 0.1 % inside the window (0.6 % at 0.45 V). The model's bandwidth and phase margin moved by 0.03 % or less, and its lock times and pump code table did not move.

The divider deck held div_rst for one reference cycle (N ck periods) after 4 ns of free running, and ran 48 ns for a first fb edge near 44 ns. The prescaler reaches its stop state within eight ck periods of any entry, so the reset now lasts ten ck periods and starts at about 1 ns. Both of its edges move by whole ck periods, so the release meets ck at the same phase, and each run stops at the first fb edge. The first-edge counts came out the same to the printed digit at tt, ss and ff, and the ck to fb delay within 0.01 ps.

The phase detector decks sit at their operating point until the first reference edge, so that edge now comes at 1 ns instead of 5 ns, and the lock deck stops once UP and DN have fallen after the second edges. Their figures did not change.

The old and new benches were run side by side on the same loaded machine (`signoff sim signoff/labon.toml model`, schematic):

| corner | before (CPU-s) | after (CPU-s) |
|---|---|---|
| tt | 416 | 230 |
| ss | 377 | 248 |
| ff | 580 | 336 |

The model's figures moved by 0.12 % or less (bw_min_mhz at ff, from the ring sweeps), and its pump code table, bands and lock times did not move. This is still above the 200 CPU-seconds a corner aimed for. The ring sweeps take about two thirds of the bench and the divider deck about a sixth, and a shorter wait or fewer timed periods in the sweeps would move the model's bandwidth (see the osc testbench note).

## Block decks on one biased pump

Gmin stepping grows much faster than the circuit it solves. The pump deck ran UP and DN on two biased pumps side by side, and the filter deck took its nine hold levels and the tie beside the ring, its bias and two more biased pumps, so every one of those operating points paid for all of it. In scratch runs at tt the nine hold levels took 2.2 CPU-seconds on one pump alone and 17.3 with eleven pumps in one operating point.

The pump deck now runs both directions on one pump and bias, UP on and then DN on at each code, and pastes each code's two sweeps together as before. The hold levels have a deck of their own on one pump, and the tie's resistance is read on that pump at level 4, the code of the two tie pumps it replaces, from a second operating point with 10 uA drawn. The filter deck keeps the admittances with the ring. The pump currents came out the same to 1e-10 and the hold levels and admittances to the printed digit. The tie's resistance moved from 65.4474 to 65.4909 ohm, because it is the difference of two operating points 0.65 mV apart. The model only uses it while the hold is on, and the lock runs printed the same lines.

Run old and new alternately twice on the shared machine at tt, from the decks the two benches wrote (CPU-seconds):

| deck | old | new |
|---|---|---|
| pump | 21.6, 17.0 | 10.3, 9.3 |
| filter (new: hold and filter) | 16.7, 18.0 | 2.2, 2.4 |

With `signoff sim signoff/labon.toml model` at each corner the rows came out as in the CI run of d46683a to the printed digit, and so did the per-N, per-band table and the jitter figures at tt. The close error moved from 1.47144 to 1.47143 ns at ff. The R2 fault still fails phase_margin (6.01 degrees at ss). The loop bench, which runs these decks for its own parameter file, printed every line as in that CI run at tt (746 CPU-seconds on the loaded machine, 1154 in CI). The whole bench, old and new, run one after the other on the loaded machine (CPU-seconds):

| corner | old | new | the two ring sweeps, old and new |
|---|---|---|---|
| tt | 392 | 364 | 85, 82 |
| ss | 198 | 137 | 107, 77 |
| ff | 221 | 138 | 97, 71 |

The ring sweeps are the same decks in both, so the load moved the totals by about as much as the cut. The ratios from the alternate runs are the firmer figure: about half off the pump deck and seven eighths off the filter deck, which is 30 to 60 CPU-seconds a corner at CI's load (pump and filter took 62, 46 and 86 there), saved in the model bench, in its R2 fault and in the loop bench's block decks.

Tried and not kept:

- A slow vcp ramp in one transient a code, in place of the DC sweeps, lagged the DC currents by up to 0.38 % at 4 us a ramp, 0.04 % at 40 us and 41 ppm at 400 us, and at 400 us it took 14 CPU-seconds, no less than one pump's sweeps.
- Timing the ring sweeps from the release crossing moved bw_min_mhz at ff by 0.67 % (see the note on the ring sweeps' bias lines).
- `noopiter` on the ring sweeps, and setting their band and vctrl with `alter` in place of `alterparam` and `reset`, gave the same readings at the same CPU time (65 to 69 CPU-seconds for the coarse sweep at tt).
- A 50 ps ceiling on the divider deck took it from 41.5 to 33.3 CPU-seconds at tt, but the first-edge counts moved by 0.003 to 0.005 ck periods and the delay from 666.3 to 673.5 ps, about as far as the step from 20 to 30 ps moved them. The lock time and the analysis did not change, and the close error went from 1.294 to 1.301 ns. The delay is still moving with the step, so the ceiling stays at 30 ps.
- 80 steps a cycle in the kick deck failed the doubling check (see the note on the impulse sensitivity's step grid).

The kick deck (186 to 336 CPU-seconds at tt) and the ring sweeps are now most of the bench, and neither has a shorter form that keeps its figures.
