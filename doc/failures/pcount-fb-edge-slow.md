# labon_pcount: fb's edge at the detector slower than ref's

With both inputs driven by the loop's own blocks, fb's 20 to 80 % rising edge at labon_pfd is 164.1 ps at tt and -40 C and 156.3 ps at 125 C, against 99.6 and 100.6 ps for ref from labon_refbuf (schematic, the PFD testbench run at tt while it was rewritten). The gap of 55.7 to 64.5 ps misses the edge-match row's 11 ps. The DN flop sees a slower input than the UP flop, so at zero skew the pump delivers net charge (+1.75 and +1.22 fC a cycle in the same run) and the loop settles with fb early by the skew that cancels it.

The cause is labon_pcount's output stage: two series PMOS of W = 2.5 um drive fb's 25 fF of detector, swallow counter and wire, where labon_refbuf's final inverter has W = 2.52 um alone. The fix is a stronger fb driver in labon_pcount, matched to ref's edge at tt, ss and ff. It is not made yet, so the row stays missed.
