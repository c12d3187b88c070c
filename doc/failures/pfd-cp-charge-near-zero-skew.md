# Detector and pump: extra charge near zero skew

Near zero skew, labon_pfd and labon_cp deliver more charge for each ps of skew than the pump's DC current does. Past about 100 ps they go back to the DC current. The cause is in both blocks. In the pump, the source nodes psrc and nsrc are disturbed at every switch-over and take several hundred ps to recover, which is longer than the 200 ps pulses at lock, so the current flowing when a pulse ends is 1.5 to 2 times the DC current. In the detector, the pulse of the later flop ends early because its y node has not finished falling when the reset arrives. At tt these two parts give 1.42 and 1.20 times, and together the slope is 1.67 times the DC current. Neither block has been changed. The loop model takes the measured charge against skew as a table.

## How it was measured

Every figure here comes from a scratch deck on the schematics at code 3. The deck has labon_pfd driving labon_cp, which runs from its own labon_bias with the other bias outputs into diodes. vcp is held by a voltage source. ref and fb come from identical kit inverters behind 200 ohm, and the skew (fb edge minus ref edge at the detector, which we checked to within 0.2 ps) steps every two reference cycles in one transient. The charge is the integral of the vcp source's current over the second cycle of each pair, and it is positive into vcp. The decks were run with `signoff sim` at tt, ss and ff (nominal temperature) through temporary bench entries, and they are not committed. Two runs of the same circuit (with and without the ammeters) differ by up to 0.11 fC. The first and second cycles of a pair differ by less than 0.1 fC.

Charge against skew as drawn, code 3, vcp 0.9 V (runs `skew` at ss and ff, and `skewp` at tt, which adds ammeters in series with the four switches):

| skew (ps) | -300 | -150 | -105 | -60 | -40 | -27 | -15 | -5 | 0 | +5 | +15 | +27 | +40 | +60 | +105 | +150 | +300 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (fC) | -12.42 | -7.01 | -5.27 | -3.27 | -2.24 | -1.52 | -0.78 | -0.14 | 0.14 | 0.44 | 1.08 | 1.71 | 2.43 | 3.29 | 5.15 | 6.96 | 12.30 |
| ss (fC) | -10.68 | -6.08 | -4.28 | -2.48 | -1.60 | -0.91 | -0.36 | 0.12 | 0.50 | 0.72 | 1.19 | 1.78 | 2.41 | 3.32 | 4.90 | 6.51 | 10.99 |
| ff (fC) | -14.75 | -8.14 | -6.16 | -3.94 | -2.97 | -2.27 | -1.42 | -0.69 | -0.33 | 0.03 | 0.65 | 1.40 | 2.19 | 3.20 | 5.28 | 7.32 | 13.88 |

| corner | DC current (dummy branches) | slope within +-27 ps | slope 27 to 105 ps | slope 105 to 300 ps |
|---|---|---|---|---|
| tt | 35.8 uA | 59.9 uA (1.67x) | 46.1 uA | 36.7 uA (1.02x) |
| ss | 28.8 uA | 51.3 uA (1.78x) | 42.5 uA | 31.7 uA (1.10x) |
| ff | 44.7 uA | 67.8 uA (1.52x) | 50.0 uA | 44.0 uA (0.98x) |

## The pump's part

Each steering pair switches the bank current from its dummy to vcp. Neither switch turns at vdd/2. The UP switch has its source at 1.04 V and its body at vdd, so it conducts only once gup has fallen below about 0.3 V. The lvt DN switch conducts only once gdn has risen past about 1.4 V (nsrc at 0.85 V plus its threshold, raised by body effect). Both levels are read off the switch currents. The dummy's gate passes those levels first, so both pairs have a short break. During the break the bank current charges the source node, and the dummy's channel charge is also released into it. At zero skew and tt, psrc rises from 1.042 to 1.068 V and nsrc falls from 0.853 to 0.757 V. Both nodes then recover through the switch that has just turned on, with a time constant of a few hundred ps. When the 200 ps pulse ends they are still about 10 mV and 30 to 40 mV from rest. At that moment the UP switch carries 55 to 60 uA and the DN switch 60 to 80 uA, where the DC current is 35.8 uA. Making a pulse 1 ps longer adds the current that flows at its end, so near zero skew the charge grows with the turn-off current. Pulses of 300 to 500 ps end within about 10 % of it.

To separate the pump from the detector, we drove the pump alone from PWL copies of the detector's own zero-skew edges on up, upb, dn and dnb. The pulse ends were kept fixed, and only the earlier pulse was lengthened by the skew (runs `pump`, `pumpf`, `pumpc`, tt, vcp 0.9 V):

| pump | slope within +-27 ps | slope 105 to 300 ps | charge at zero skew |
|---|---|---|---|
| as drawn | 50.8 uA (1.42x) | 38.6 to 39.3 uA | +0.31 fC |
| psrc and nsrc held by ideal sources at their rest levels (diagnosis only) | 33.4 uA (0.93x) | 35.5 to 35.7 uA | +2.18 fC |
| 1 pF MIM on psrc and on nsrc | 39.5 uA (1.10x) | 36.7 to 37.4 uA | +1.99 fC |

With the source nodes held still, the bend is gone. This shows that the pump's part comes from the source nodes alone, and not from gate coupling or from the dummy follower. dum moves by only 2 mV during a zero-skew cycle. The note "Charge pump: net charge per locked cycle from the switch edges" judged the source-node charge sharing from dum, but psrc and nsrc themselves move by 26 and 96 mV.

## The detector's part

At vdd/2, the UP width minus the DN width grows by 1.20 ps for each ps of skew within +-27 ps at tt (1.25 at ss, 1.16 at ff), and by 1.00 past 105 ps. The rising edges stay put. ref to up is 167.4 ps and fb to dn is 169.8 ps at every skew, and yu and yd fall 72 ps after their clocks. It is the falling edges that move. rst rises about 155 ps after the later clock edge. At that time the later flop's y node has fallen only to 0.1 to 0.4 V, because its evaluate stack pulls it down with a long tail (0.4 V at 115 ps and 0.1 V at 190 ps after its clock). The earlier flop's y node is already at 0.01 V. The later y node therefore starts its reset rise from higher up, and the later pulse ends sooner:

| corner | DN fall minus UP fall, fb 300 ps early | DN fall minus UP fall, zero skew | UP fall minus DN fall, fb 300 ps late |
|---|---|---|---|
| tt | 14.4 ps | 3.5 ps | 7.4 ps |
| ss | 25.2 ps | 4.4 ps | 16.9 ps |
| ff | 9.3 ps | 3.1 ps | 3.2 ps |

Against zero skew, the earlier pulse ends 11 ps later at tt, 21 ps at ss and 6 ps at ff. This width error switches in over about +-60 ps. It is largest at ss, which is why the overall ratio is highest there.

## Why nothing was changed

At lock, the charge at zero skew is balanced only through the source-node recovery. With the source nodes held by ideal sources, the 200 ps DN pulse delivers 2.63 fC against 4.78 fC for UP, because the lvt switch's effective on-time is about 60 ps shorter. As drawn, the recovery adds 3.1 fC to DN and 1.3 fC to UP, which closes that gap. Any fix on the pump side therefore has to rebalance the switch drive. The variants below were run in the same deck at vcp 0.92 V and code 3 (runs `fix_NAME_tt`, `_ss` and `_ff`). In the ratio column the DC currents above are taken as the reference.

| variant | zero-skew charge tt / ss / ff (fC) | slope within +-27 ps over DC current, tt / ss / ff |
|---|---|---|
| as drawn (`base`) | +0.27 / +0.55 / -0.26 | 1.67 / 1.76 / 1.54 |
| 1 pF on psrc and nsrc (`c0`) | +1.98 / +1.27 / +2.42 | 1.28 / 1.28 / 1.22 |
| c0, gdn NOR pull-up 4 um (`c1`) | -0.41 / -1.30 / +0.22 | 1.24 / 1.26 / 1.20 |
| c0, gdn NOR pull-up 3 um (`c2`) | +0.53 / -0.37 / +1.00 | 1.25 / 1.25 / 1.22 |
| c2, UP NAND pull-down 2 um (`c3`) | +1.86 / +1.25 / +2.21 | 1.24 / 1.35 / 1.25 |
| 0.5 pF, gdn NOR pull-up 3 um (`c4`) | +0.37 / -0.33 / +0.73 | 1.24 / 1.34 / 1.28 |
| c4, DN switches 4 um (`c5`) | +0.82 / +0.17 / +0.96 | 1.39 / 1.38 / 1.39 |

The capacitors remove most of the pump's part, but they also change how the charge at zero skew spreads over the corners. As drawn, ss sits 0.8 fC above ff. With the source nodes held, ss sits 0.8 to 1.4 fC below ff. The drive sizes move all three corners nearly together, so every variant was worse than the design as drawn at one corner at least. The temperature ends were not run for any variant, and neither were the cp and pfd benches.

We tried reducing the detector's part with both evaluate stacks doubled to 3.36 um, so that the y node settles before the reset arrives. At tt this halves the end spread to about +-5 ps and brings the width slope within +-27 ps from 1.20 to 1.12. At 0.92 V the charge slope within +-27 ps falls to 1.42, 1.56 and 1.34 times the DC current at tt, ss and ff (runs `skewd` and `fix_d2_*`). The overlap grows, though, because at tt up and dn now rise 40 ps sooner but fall only 20 ps sooner. The pfd bench gives 308.6 ps at ss and -40 C, which is over the 300 ps limit (the design as drawn gives 286.6 ps), and 170.4 ps at ff and -40 C (runs `pfd_d2_*` against `pfd_ss` and `pfd_ff`). The charge at zero skew also moves, to +0.04, +0.23 and -0.50 fC, so ff is worse than the -0.26 fC of the design as drawn. The overlap could be re-centred with the reset pull-ups, since the ss-to-ff spread (138 ps) still fits the 150 ps window, but that would not remove the shift at ff. The detector's part is also the smaller one, so the detector was left as drawn.

Removing the extra charge in the circuit needs three changes made together. The pump needs either a gate drive that crosses each switch's own threshold with make-before-break timing on both edges, or a held source node with a DN drive whose corner spread matches UP's. The detector needs y nodes that settle before the reset. Finally, the charge at zero skew has to be balanced again over the corners and both temperature ends. Until then, the charge against skew above is the design's figure, and the model reads it as measured.
