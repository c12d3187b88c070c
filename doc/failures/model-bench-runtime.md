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
