# labon_ring: band capacitors sized from a start-up measurement

The first bank (34, 66 and 133 fF) was sized from a frequency read while the ring was still starting, which put the fixed load near 270 fF. Measured after start-up the fixed load is nearer 100 fF, and the first step was 32 %. The bank was resized to 13, 25 and 51 fF. Bit 2 was then trimmed from 53 fF to 51 fF because the step from code 3 to code 4 came out at 13.7 % at tt and ss, and every step at vmid is now 12.5 % or less at the three corners.
