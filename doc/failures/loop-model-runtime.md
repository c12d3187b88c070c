# Loop and model benches: what their run time allows

The loop bench took about 1000 CPU-seconds a corner in CI (d06f323): the transistor run 369 to 471, the settling run 223 to 293, the model's block decks 116 to 152, the ring sweeps about 125 and the first-edge run 80 to 101. The model bench took about 300 a corner, and runs again at every corner under the R2 fault.

The transistor run's 25 ps step ceiling stays. In plain ngspice runs at tt with 50 and 100 ps ceilings the per-edge phase errors moved by up to 242 and 305 ps against a 25 ps run with the same settings, and the first edge alone by 102 and 152 ps. The ring's period in a trapezoidal run depends on the step, so a coarser ring runs at another frequency. At 50 ps the gap grew by a further 140 ps over the ten cycles after the first edge, so placing the reference from a 50 ps first-edge run would not bring it back. KLU in place of the default solver gave the same waveforms to 1e-4 ps in the settling run, and no less CPU time (163 against 153 s), so it is not used.

The settling run keeps its 50 ps ceiling and its 40 locked cycles. A 100 ps ceiling moved its edges by up to 97 ps against 50 ps, while 25 ps moved them by 14 ps. The cycles are kept for the spur (see the note on the spur reading the settling tail).

The first-edge run ended 4 ns after N periods from release, while the edge came 0.2 to 0.5 ns before N periods. It now ends 0.5 ns after N + 1 periods.

In the model's block decks, the divider runs with a 30 ps ceiling in place of 20 ps, which moves the first-edge counts and the ck to fb delay by up to 7 ps (ff). The detector deck runs with a 20 ps ceiling in place of 10 ps, which moves its delays by up to 1 ps. The window deck runs with 30 ps in place of 10 ps and sets the same flags at tt, ss and ff. With the three changes together in the CI parameter files, bandwidth, phase margin and lock time came out the same to the printed digit at every corner. Run one after the other in plain ngspice at tt, the decks took 59 and 37 s (divider), 17 and 9 s (detector) and 16 and 7 s (window).

The fine ring sweep took four points on every band that holds a target, 28 at each corner. The model reads each band's curve at its lock points, and a Hermite segment depends on the points up to one either side of it, which lie within 0.3 V on this grid. The bench now analyses the coarse sweep first and takes only the fine points within 0.35 V of a lock point on the coarse curve, in that lock point's band: 22, 13 and 21 points at tt, ss and ff with the CI sweeps, for the same figures to the printed digit. With a 0.3 V reach, bw_max_mhz at ff moved by 0.6 %.

The benches were then run with `signoff sim` on the shared machine, against the CI run of d06f323 (CPU-seconds):

| bench and corner | CI | now |
|---|---|---|
| model, tt | 321 | 256 |
| model, ss | 276 | 188 |
| model, ff | 313 | 240 |
| loop, tt | 998 | 931 |
| loop, ss | 1000 | 938 |
| loop, ff | 1066 | 996 |

The machine was loaded differently from run to run (the unchanged pump deck took 13 to 34 s), so only the larger steps above are firm. The model's four figures and the loop bench's figures came out as in CI at every corner, except the step mismatch, which moved by 0.02 % of itself (6.63937 to 6.64075 % at tt) with the detector and divider delays. Most of the loop bench is left in its transistor run and its settling run, which keep their length and step for the reasons above.

In the CI run of d46683a the loop bench took 1154, 1122 and 1216 CPU-seconds at tt, ss and ff: the settling run 300, 328 and 263, the first-edge run 67, 58 and 76, the transistor run 359, 325 and 424 and the open run 207, 187 and 208.

Tried and not kept:

- The settling run's duty detectors as their latch and mid-rail reference alone, cut out of the netlist with the averaging input, the SR latch and the driver left out (their input is tied low in this run, so ref sees only the latch's clock devices). Over the first 200 ns at tt the ref edges moved by under 0.01 ps against the whole detectors, where 10 fF in their place moved them by 27 ps, and side by side at tt the whole run took 203 CPU-seconds against 227. With `signoff sim` at tt, ss and ff the largest moves from CI were the step mismatch at ff (1.44 to 1.31 %) and the spur at ff (-56.8 to -57.1 dBc). It saves about 1.2 CPU-minutes a CI run for an edit of the netlist inside the bench, so it was left out.
- Bypass in the settling run took 17 % off its CPU time over its first 200 ns at tt. Over the whole run at tt, with bypass and a first version of the detectors' stand-in together, the locked count went from 44 to 45 and the step mismatch from 0.99 to 1.43 %, where that stand-in alone gave 44 and 0.99 %.
- The first-edge, transistor and open runs at N = 16 in one ngspice process, with the deck finding the first fb edge by `meas` and moving the reference by `alter`. The figures came out as in CI at every corner, but reading and setting up the deck costs only about 2.2 CPU-seconds a run at tt (4.7 s for a 1 ps run alone, 2.5 s more for each further 1 ps run in the same process), so it saved some 4 s a corner, well inside this machine's spread from run to run (side by side at tt, 405 CPU-seconds against 401 for the three separate decks).
- The open run over four judged cycles instead of five, read from the CI run's open-run data: the offset moved by 6.3, 0.0 and 2.6 ppm at tt, ss and ff, but the model's replay then gave 30.09 % against 29.48 % at tt. Over three cycles ff moved by 21 ppm. A window that starts earlier reads lower still, because the ring's frequency creeps up from start-up: from 25 ns to the fourth judged edge it gave -502.5 ppm at tt.
- Placing the transistor run's reference at its own first fb edge with `stop`, `alter` and `resume`, without the first-edge run. The reference source must start 0.53 ns before that edge (the reference buffer's 0.43 ns, half the 200 ps rise and the 100 ps lead), so the edge is known only after the reference should have started.
- Fewer ring-sweep points. The presets need every band's vmid point and the window ends of the bands on either side of each target, 14, 12 and 16 of the 24 points at tt, ss and ff in CI, but the model's analysis refuses a band with fewer than two points, so at most 4 to 6 points could go (about 13 to 20 CPU-seconds), with the table's other bands resting on two points. This was not done.

The settling run's fb edges follow its time grid, so any change to that deck moves them by several picoseconds, up to 21 ps at ff with the detectors' stand-in above (see also the note on the two-run form). At ff the 28th edge sat at 499.3 ps in CI, 0.7 ps inside the 0.5 ns lock window, so the locked count at ff turns on noise of that size. A first version of the stand-in, with the SR latch's gate load kept as 1.5 fF on each latch output, put that edge at 500.7 ps and counted 36 locked cycles. The second version put it at 497.0 ps and counted 37. Any later change to the settling deck must be checked at ff for this edge.

Most of what is left is in the transistor, open and first-edge runs, which keep their step and length for the reasons above, and in the ring sweeps and the model's block decks, whose scripts the loop bench shares with the model bench.
