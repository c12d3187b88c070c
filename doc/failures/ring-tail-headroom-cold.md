# labon_ring: top of the window compressed at ss and -40 C

With the compensated tail current, the drift bench at ss missed by 3.0 %: a band chosen near 700 MHz could not reach it at -40 C and 1.71 V, because at that point band 2 rose only 8 % from vmid to vctrl = 1.25 V (from 628 to 679 MHz). At the balanced point the tail node sat at 0.21 V there, so the vctrl device and its 1.7 kohm degeneration had almost no room left at the top of the window. A first try widened the PMOS loads (W 16 to 24) to raise the common mode. It gave the top only 3 % more and slowed every band by about 15 %, so that at ss band 0 no longer reached 800 MHz at -40 C, and it was taken out. What stayed is half the degeneration (about 0.9 kohm) with half the vctrl device width, which keeps more of the tail's headroom: band 0 at ss and -40 C now rises 16 % from vmid to the top instead of 11 %.
