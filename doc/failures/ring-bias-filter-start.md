# Ring bias filter: the tail current still rising at the end of the start wait

The first filter on the tails' gate line was 200 kohm of res_high_po into 20 pF, bypassed from reset by one NMOS (W 1 um, its gate on bias_fast). The bias bench at ss then printed no figures at either temperature end, because the ring's supply current still moved over its last 200 ns: at -40 C it averaged 0.172 mA over 800 to 900 ns and 0.210 mA over 900 to 1000 ns.

There were two causes. Only ib (about 20 uA) charges the capacitor, so 20 pF to the tail's gate voltage takes about 0.9 us on its own. The bypass also hardly conducts: both ends of the line sit near 1 V, so an NMOS whose gate is at 1.71 V has little overdrive at ss, and the capacitor charged mostly through the 200 kohm. With 5 pF behind the same NMOS the bench still failed (at -40 C 0.496 and 0.524 mA over the same two spans).

## Fix

The capacitor is now 5 pF and the resistor 1.6 Mohm, which puts the pole at 20 kHz and keeps the line's noise at 1 MHz where the 20 pF filter had it. The bypass is a transmission gate of an lvt NMOS and an lvt PMOS, the PMOS driven by a minimum inverter from bias_fast inside labon_ring.

| filter | nbias noise at 100 kHz | at 1 MHz | at 10 MHz |
|---|---|---|---|
| none (ib_ring itself) | 122.9 nV/rtHz | 59.5 | 29.0 |
| 200 kohm, 20 pF | 47.2 | 3.06 | 0.24 |
| 1.6 Mohm, 5 pF | 35.2 | 3.03 | 0.29 |

These are .noise runs at tt of labon_bias with labon_ring at its DC point (band 0, vctrl 0.85 V, bias_fast low), the resistor's own noise included. The filtered line is 25.9 dB under the bare one at 1 MHz. The resistor is res_high_po because the kit's res_xhigh_po model shows only its head resistors in .noise (1.9 nV/rtHz for 1.6 Mohm against 163 for an ideal resistor), so its body noise would be missing from every noise figure.

With the change the bias bench at ss gives bias_ring_settling of 500.6 and 518.5 ns (125 C and -40 C) against 1066 ns.
