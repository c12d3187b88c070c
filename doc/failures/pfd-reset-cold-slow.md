# labon_pfd: reset overlap too long at ss and -40 C

With the reset NOR's pull-up at 1.47 um the UP and DN overlap was 213 ps at tt but 306 ps at ss and -40 C, past the 300 ps limit. CI ran ss only at 125 C (267 ps), so the miss did not show. At 1.71 V and -40 C the two stacked PMOS of the pull-up have little overdrive left, so at ss the loop is 15 % slower cold than hot, while at ff it hardly moves with temperature. Over the three corners and both temperature ends the overlap spans a ratio of about 1.83 against the 2.0 that 150 to 300 ps allows, so the fix is to centre it. The pull-up is now 1.84 um, which gives about 200 ps at tt, 286 ps at ss and -40 C and 156 ps at ff and -40 C. We also tried lvt devices (L 0.35 um) in the pull-up. They reverse the temperature slope (hot becomes the slow end) but leave the same spread, so they were not kept. The pfd rows now run at -40 and 125 C at every corner.
