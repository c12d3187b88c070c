# Loop bench: the model's replay of the transistor run started on the wrong reference edges

The loop bench replays the ten-cycle transistor run (N = 16, fb 100 ps late) in the model, with the model's ring moved to the frequency that the open run measures at the preset. The first replay missed by 83.8 % of the first edge's 105.2 ps at tt, at the last edge. The transistor run's error went 105.2, 34.3, 5.0, -18.8 ps and levelled off near -73 ps, while the model's fell on to -161 ps.

The cause was the reference, not the ring. The model placed its reference edges every 20 ns from the first, but the transistor run's edges at the detector come 20.064, 20.019, 20.014 and then about 20.006 ns apart, so by the tenth edge they are 160 ps later than the grid. labon_refbuf's input is AC coupled (1 pF with 190 kohm of bias feedback), and the bench's reference starts a few nanoseconds before the first judged edge, so the input's mean is still moving and the buffer's delay grows over the run. The model's detector saw every edge up to 160 ps early and drove the loop that much harder. The step command now takes the transistor run's own reference edges, and the loop model follows them before it falls back to its grid. On the same tt files the replay then gives 19.7 %, and the settling run's step_mismatch_pct falls from 6.63 to 1.02 %.

Two things were ruled out on the way. The ring's free-running frequency is not steady: in the open run vctrl holds within 0.03 mV while the ring moves from -344 to +410 ppm against 800 MHz over the ten cycles (mean +87.5 ppm), as the band plates and bias lines recover from start-up. A trial replay that followed the open run's frequency cycle by cycle, on the old reference grid, gave 99 % and was not kept. Constant offsets from -1500 to +2000 ppm on the old grid gave 28 to 264 %.

At ss the replay on the transistor run's own edges still misses, at 28.8 % (the open run's offset is +1490 ppm there, and +690 ppm of it is already on the model's own curve at the preset). The gap grows over the last cycles, where the transistor run's error falls faster than the model's (-275.6 against -245.6 ps at edge 10), while the open run's ring speeds up by about 700 ppm across the span (1132 ppm over its first half, 1846 ppm over its second). A scratch replay that follows the open run's frequency cycle by cycle on the transistor run's edges gives 18.5 % at tt and 26.0 % at ss, so the ring's drift is only part of the remaining gap. No fix is made yet.

The figure stays close to its limit and leans on the offset. On the tt files, replays at 0, 87.5 and 200 ppm give 28.0, 19.7 and 9.1 %, so 100 ppm of offset moves it by about 9 %. The open run holds the divider in reset, and over 20 to 39.5 ns, where neither deck has fired the detector yet, the transistor run's ring with its divider running is 82 ppm slower than the open run's. That reading covers 16 periods just after start-up, so it is not applied. The reference buffer's drift is a bench artefact that every figure of the transistor run carries (the part's reference runs long before lock), and starting the transistor run's reference a few hundred nanoseconds earlier would remove it at the cost of that much more simulation.

With the band plates held (CI run of bc2d1e3) the open run's ring moves little across the span: -481 and -450 ppm over the two halves at tt, -103 and -85 at ss, -1489 and -1434 at ff. The replay now misses at every corner, 27.8, 36.0 and 27.6 %, so the ring's drift was not what held the gap. What is left is the first five edges after the first: at tt the transistor run's error goes 105.0, 37.8, 12.7, -5.0, -16.1 and -23.8 ps and then stays near -27 ps, while the replay goes 105.0, 41.7, 23.4, 11.3, 5.6 and 1.5 ps and stays near 0. At ss the two settle near -78 and -42 ps. The transistor loop corrects the first errors harder than the model does, as if its gain per edge were higher for the large early errors, and both are flat by the sixth edge, so the gap shows as a constant phase. It has not been traced to a block yet; the pump's charge per pulse at 100 ps of error, against the model's Icp times the pulse width, is the first thing to compare.

The cause was the detector and pump's gain. Near zero skew they deliver 1.55 to 1.78 times the pump's DC current per ps of skew, where the model took the DC current (the failure note on the extra charge near zero skew), so the transistor loop corrected each early edge harder than the replay. With the model taking the measured charge against skew as a table, and fb's edge matched to ref's, the replay followed the transistor run within 8.3, 12.3 and 4.3 % of the first edge's error at tt, ss and ff (`signoff sim signoff/labon.toml loop` at each corner, schematic), and the run's own filter charge against its phase error gave an in-loop slope within 1.02, 0.97 and 1.07 of the table's.
