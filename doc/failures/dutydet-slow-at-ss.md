# labon_dutydet: decision too slow at ss

The first faster average (24k and 25k with 0.25 and 1 pF) decided in 121 ns at tt, but at ss, where both the resistors and the capacitors are high, it took 141 ns at -40 C and 161 ns at 125 C, and up to 181 ns over mismatch.
The duty bench decides 140 ns after each trim step, so its searches at ss rested on a detector that had not settled.
Both resistors are now 14k (3.5 ns and 14 ns), and the decision takes 81 to 101 ns at ss, with 2 mV of 800 MHz ripple left at the comparator.
