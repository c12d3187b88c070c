# The mis-wired band bit no longer fails band_overlap

The planted slip that wires the bit-0 capacitor's switch to b2 was meant to fail the osc bench's band_overlap row. With the compensated ring and the larger buffer input stage the bands overlap by 66 to 77 %, so with the slip the least overlap is still 32.6, 14.5 and 44.4 % at tt, ss and ff (the fault's own runs in the CI run of d06f323; an earlier note had tt and ff swapped), above the 10 % limit, and the fault passed.

We did not shrink the overlap to catch it. The band plan also limits the step between adjacent bands at vmid to 13 % (so that the search's residual stays at half a step plus one count), and that had no row. The osc bench now prints band_step_max_pct, and row band_step holds it at 13 %: the design gives at most 12.5 % (at ss), and the slip gives steps of 28 to 34 % (the fault's own runs in CI: 31.7, 34.2 and 28.2 % at tt, ss and ff). The original fault entry stays, listed as a miss, and a second entry plants the same patch against band_step.
