# Charge pump: net charge per locked cycle from the switch edges

The first transistor loop's static phase headed for about -48 ps at tt and -78 ps at ss. At 40 uA that is about 0.1 uA of net current into vcp, or 2 fC in every 20 ns cycle.

We measured it on the pump alone. One labon_cp with its own labon_bias was driven by labon_pfd, whose ref and fb came from kit inverters behind 200 ohm with their edges at the same time, 20 ns apart. vcp was held at 0.92 V, the loop's lock point at tt (N = 14, band 4), through a probe, and the probe current was integrated over the locked cycles. Positive charge flows into vcp, as UP would push it.

| pump | corner | net charge per cycle | net current |
|---|---|---|---|
| first pump, code 0 (40 uA) | tt | +1.95 fC | +98 nA |
| first pump, code 0 | ss | +2.48 fC | +124 nA |

With the same setup the detector's UP and DN pulses agree within 0.2 ps (215.7 ps at tt, 265.0 ps at ss), so the detector does not cause it. With no pulses the pump leaks 0.2 pA into vcp. UP alone gives 39.89 uA and DN alone 40.40 uA at 0.92 V, which over a 216 ps overlap is -5.5 nA, small and of the other sign. The follower held dum within 0.04 mV of vcp, so charge sharing on the source nodes is below 0.1 fC. The net charge therefore comes from the switch edges: the UP switch passes more charge over a pulse than the DN switch. Divided by the pump current, +1.95 fC is about 49 ps at tt, and the loop's offset sits where DN outlasts UP by that much.

The re-centred pump (code 3, 36 uA) first kept the old switch drive (2 um NAND pull-down stacks, 4 um DN switches) and gave +0.72 fC at tt, +1.41 fC at ss, +0.01 fC at ff, and +2.74 fC at ss and -40 C and +2.17 fC at ff and 125 C. Each change was run at the same point:

| change | tt | ss | ff |
|---|---|---|---|
| UP NAND pull-down 1 um | -0.50 fC | | |
| DN switches 8 um | | +2.86 fC | |
| DN NOR pull-down 2 um (faster turn-off) | | +3.45 fC | +1.15 fC |
| DN switches 2 um | | +1.24 fC | +0.24 fC |
| DN switches 2 um, UP NAND pull-down 1.5 um | +0.41 fC | +0.86 fC | -0.13 fC |
| DN switches 2 um, UP NAND pull-down 1.2 um (kept) | +0.04 fC | +0.43 fC | -0.41 fC |

The kept sizing gives +1.37 fC at ss and -40 C and +1.70 fC at ff and 125 C, against +2.74 fC and +2.17 fC before. At the code 3 currents that is a static phase of about -1 ps at tt, -15 ps at ss, +9 ps at ff, -45 ps at ss and -40 C and -41 ps at ff and 125 C, where the first pump gave -49 ps at tt. The spread over temperature is not explained yet. A faster DN turn-off made the charge more positive, not less, so the switch channel charge and the edge rates, not the gate timing alone, set it, and removing it needs a study of the switch edges at both temperature ends. These runs are not part of the cp bench.

A later study of the charge against skew (the note on the detector and pump's extra charge near zero skew) found the source nodes themselves move far more than dum: psrc by 26 mV and nsrc by 96 mV at each switch-over at tt, and they are still recovering when a locked pulse ends. The charge sharing judged above from dum alone is therefore not below 0.1 fC, and the recovery is what balances the zero-skew charge of the drawn pump.
