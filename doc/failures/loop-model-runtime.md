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
