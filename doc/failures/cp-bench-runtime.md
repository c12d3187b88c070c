# Charge pump bench: 14 CPU-minutes a corner

The first bench with four pumps on their own labon_bias took 13.9 CPU-minutes at tt. Its transient was written `tran 0.2n 2u`, and ngspice caps the internal step at the print step, so it took at least 10000 steps although the start from en moves over hundreds of ns. Each of the eight code sweeps also had 41 points, and every sweep and operating point starts with gmin stepping through the four bias blocks. The transient now prints every 2 ns over 1.5 us (the pulse edges still force their own breakpoints), the sweeps have five points from 0.45 to 1.25 V with each code's vmid current read off the same sweep, and every row runs at both temperature ends only. A run now takes about 75 CPU-seconds on its own.
