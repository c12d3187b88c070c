# Loop bench: the 800 MHz preset missed its target by 2 %

The first locked run at N = 16 started from a vctrl interpolated between the band sweep's points at 0.45, 0.85 and 1.25 V. The ring's tuning curve is S-shaped, so the straight line through 0.45 and 0.85 V put the preset 35 mV low and the loop started 2 % slow. The phase then swung 1.7 ns past the reference and was still outside the 0.5 ns window after 600 ns, so the power run was not locked. The bench now measures the chosen band again 60 mV either side of the first guess and interpolates there, which holds the preset within a few MHz.
