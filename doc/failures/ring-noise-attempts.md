# Ring: three attempts at its own noise

The ring's own devices give most of the jitter estimate at tt (14.1 ps rms against 12 ps, of which 13.4 ps is the ring's, worst at N = 14 in band 4). We made three design attempts at that share. None of them is in the product. Each was a scratch copy of the ring's cell netlist, run through `ring_noise` and `loop_noise` (benches/model/noise_ring.sh and noise_loop.sh) on the tt parameter file of the model bench, on the schematic. Then `labon_model jitter` read the new lines. The parameter file still holds the present ring's tuning curve, so every estimate below keeps that curve and its band plan. Only the ring's noise lines, its gains (bias line and vctrl) and its free-running frequency come from the changed ring.

## Figures

Every run was made at the lock point that `ring_noise` picks for N = 16 (band 1, vctrl 0.917 V). ring_hz is the free-running frequency there. L(1 MHz) is worked from each run's lines by the formula in the jitter document's section on the ring's figures, at that run's own ring_hz. The reference row is a rerun of the present ring with the same scripts. Its lines land 0.1 to 0.4 dB off the jitter document's table (800.8 MHz against 801.6 MHz).

| run | change | ring_hz (MHz) | tap L (dBc/Hz) | tail L (dBc/Hz) | ring L (dBc/Hz) | jitter_ps | jitter_ring_ps | jitter_bias_ps | doubled kicks (tap, tail) |
|---|---|---|---|---|---|---|---|---|---|
| present ring | none | 800.8 | -93.1 | -92.7 | -89.9 | 14.15 | 13.39 | 3.99 | 1.960, 2.040 |
| 1 | XT and XD at L = 2 um | 808.3 | -93.3 | -92.7 | -90.0 | 13.52 | 13.08 | 2.54 | 2.015, 2.045 |
| 2 | stage and bank doubled | 891.3 | (-93.1) | (-98.7) | (-92.0) | (10.32) | (9.41) | 3.57 | 1.983, **1.918** |
| 3 | stage and bank 1.5 times | 890.0 | -94.7 | -91.2 | -89.6 | 13.36 | 12.68 | 3.55 | 1.961, 1.950 |

Figures in parentheses come from a run that failed the bench's own linearity check. They are not results. Each kind's white and flicker parts are in the sections below.

The ring's supply current was read in a separate 30 ns transient in band 1 at vctrl 0.903 V, with its bias block and tap loads, averaged from 20 to 30 ns. It was 1.27 mA on the present ring, 1.27 mA in attempt 1, 2.54 mA in attempt 2 and 1.98 mA in attempt 3, so attempt 2 adds 2.3 mW at 1.8 V to the 6.90 mW of the power row.

The kick deck took 468, 468 and 516 CPU-seconds in the three attempts, on a machine that was running CI at the same time. The loop's decks took 83, 89 and 75 CPU-seconds, and the `.noise` deck under one.

## Attempt 1: a longer tail mirror

The tail's fixed part XT (12 units of 2/1 um) and its reference XD both went to L = 2 um. The mirror ratio and the current stay the same. At the same current the longer device has less gm, so its white current noise should fall, and its flicker should fall with the larger gate.

The tail's white floor fell by 13 % (1.61e-22 to 1.40e-22 A^2/Hz) and its flicker at 1 MHz by a factor of 2.5 (3.81e-22 to 1.54e-22 A^2/Hz). But the tail's swing and q_max rose (16.0 to 18.2 fC), and so did its gamma_rms (0.120 to 0.150). The tail's L(1 MHz) stayed at -92.7 dBc/Hz (white -93.2, flicker -102.7). Most of the tail's white floor is the input pair's, which this change leaves alone. The ring's share fell by only 0.3 ps. The bias line gained more, because the lower gm per current also cuts the ring's gain from nbias, and its share went from 4.0 to 2.5 ps. The total came to 13.5 ps.

The cost is twice the gate area in XT (48 units over the four stages) and XD, and a higher saturation voltage on the tail. Whether the tail still has its headroom at ss and -40 C at the low end of vctrl was not checked, and the osc bench was not run on this ring.

## Attempt 2: every stage device and band capacitor doubled

Every device of labon_ring_stage and labon_ring_bank got m = 2 (XT went to 24 units), along with longer wires (4 fF on the tail, 3 fF on deg, 10 fF a tap). The bias line, its filter and the tap loads were left as they are. Doubling the current and the node capacitance together should leave the frequency alone and take 3 dB off both kinds of L.

The kick deck's tail kicks failed the bench's linearity check. Doubled kicks moved the phase 1.918 times as far as single ones, against the 1.94 to 2.06 window, so `ring_noise` stopped and gave no figure. To see how far the attempt went, we reran the rest of the measurement on the same kick runs with the check reduced to a printout (a scratch copy of the script). It gave 10.3 ps, with the ring at 9.4 ps. The tap's gamma_rms came out at 0.98 and its gamma_dc at -0.26, against 0.73 and -0.06 on the present ring. The tail's gamma_rms came out at 0.088 against 0.120. A scaled ring should keep both kinds' sensitivities, so we do not trust these figures, and they stand only as a sign of where the attempt was heading. The tail's reading error at 4 % of a larger q_max is the likely cause. A larger kick share on the tail, or a finer step, was not tried.

The free-running frequency rose by 11 %, because the tap loads and the bias line did not scale. The osc bench at tt on this ring (`signoff sim signoff/labon.toml osc --corner tt`, 74 CPU-seconds) met every row. Coverage went to 405.1 to 1179.9 MHz (384.3 to 1046.1 on the present ring), band overlap to 69.8 % (74.0) and band step to 12.83 % (12.18) against its 13 %. That band step leaves little room at ss and ff, which were not run. The ring's current doubles (1.27 to 2.54 mA), and so do the stage's and bank's area. The tuning curve, the band plan and every bench that reads the ring would have to be rerun.

## Attempt 3: stage and bank at 1.5 times

Widths went up 1.5 times (loads 24 and 12 um, pair 15 um, XV 4.5 um, XT 18 units, XR as three 2.5 um resistors in parallel, switches 1.5, 3 and 6 um), and the band capacitors' area too (2.94, 4.16 and 6 um squares). The wires went to 3.5 fF on the tail, 2.8 fF on deg and 9 fF a tap. This run passed the linearity check.

The taps improved by 1.6 dB to -94.7 dBc/Hz (white -94.7, flicker -114.3). The tails got worse, at -91.2 dBc/Hz (white -93.7, flicker -94.7), because the tail's gamma_dc rose from -0.033 to -0.081 and its flicker at 1 MHz from 3.8e-22 to 5.8e-22 A^2/Hz. The ring also runs 11 % faster at the same vctrl, and the model moves the ring's noise to the operating frequency as f^2. The ring's share came to 12.7 ps and the total to 13.4 ps. The cost is 1.5 times the stage's and bank's area and 1.56 times the ring's current (1.98 mA). The osc bench was not run on this ring.

## Where this leaves the ring

No attempt brought the estimate under 12 ps with a valid figure, so the ring is unchanged and the jitter row stays pending. Attempt 1 is cheap and worth 0.6 ps, mostly on the bias line. The tail's own noise is dominated by the input pair, and its flicker share is sensitive to how the tail's gamma_dc comes out. Any change that scales the ring will also need the tail kicks re-sized before `ring_noise` can judge it.

These runs used the kick schedule of that time, with kicks ten cycles apart and crossings read by straight lines. The present schedule lands the kicks on other phases, which alone moves the tail's gamma_rms by about 4 % (see the jitter document's section on the impulse sensitivity), so the attempts' figures compare with each other and not to the last digit with later runs.
