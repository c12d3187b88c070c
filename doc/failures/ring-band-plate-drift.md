# Band bank: the plates behind the off switches drift for hundreds of ns

When a band bit is low, the bottom plate of its capacitor (s0, s1, s2 in labon_ring_bank) sees nothing but the off switch's drain. At the operating point it sits at 0 V while the tap rests at its DC level. Once the ring runs, the taps' mean falls by about 170 mV and the plates follow to about -140 mV at ss and -200 mV at ff. They then creep back through the switch's junction and channel over hundreds of ns. At ss, band 0 at 1.25 V has a period of 1204.6 ps 9 ns after start-up, 1203.1 ps at 55 ns and 1202.1 ps at 127 ns, and its plates are then at -52, -28 and -14 mV and still moving. Every band with a low bit shows it, band 0 most. With the bias lines held through start-up, four periods timed right after release read 0.04 to 0.09 % low at tt, 0.08 to 0.12 % at ss and up to 0.05 % at ff at band 0 against ten periods timed 60 ns later, band 3 up to 0.05 %, and band 7 (every switch on) within 0.021 %.

The level the plates settle to depends on leakage and on the ring's history. A bit low from power-up starts near -140 mV, and one switched off while the ring runs keeps its plate near 0 V on average. A bench hold cannot set this, so the sweeps read the plates as they come from the operating point, as the loop's transistor run does. The fix belongs in the ring (a defined DC level on every plate, such as a high-ohmic pull-down, so that a band's frequency does not depend on how long the ring has run). It is not made yet.

A scratch run at ss (band 0, 1.25 V, 150 ns, the bias lines held for 3 ns) gave the plate's mean as -132 mV over 5 to 10 ns, -68 mV over 60 to 70 ns and -50 mV over 140 to 150 ns, and the ring at 829.99, 831.23 and 831.75 MHz over the same spans. In the part the ring runs through the start wait (up to 64 reference cycles) before the search's first count, so the search sees plates that have mostly settled, and a bit switched off during the search keeps its plate where the switch left it. The sweeps are what read the early, slow values. A pull-down has to stay high-ohmic beside the plate's few femtofarads (76 kohm at 700 MHz), and neither obvious device is free: a long-channel NMOS of 400 kohm (about 50 um long at 0.42 um wide) brings well over 100 fF of gate capacitance to the plate, and a poly resistor of that value about 2.5 fF to substrate, as much as the plate already has. Either moves the band plan, so it waits for a pass over the ring with every ring bench at every corner.
