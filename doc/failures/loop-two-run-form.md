# Loop bench in two runs: four slips on the way

The settling run was first tried at a 100 ps largest step to halve its CPU time. Its phase errors moved by up to 96 ps against a 25 ps run at tt, and the locked count went from 44 to 50, because the fb edge of the behavioural divider was placed by a coarse step. At 50 ps they stay within 12.5 ps of the 25 ps run, so the run keeps 50 ps.

The transistor run first ended 1 ns after its tenth reference edge. The reference reaches the detector 0.1 ns (half its rise) plus 0.43 ns (the reference buffer) after the source edge, and a cycle is judged only when its 0.5 ns window ends inside the data, so the last edge was never judged and only nine cycles counted. The run now ends 2 ns after the tenth edge.

Power was first taken at every corner. At ss the last eight cycles ran at 801.4 MHz, 0.18 % off 800 MHz, because the loop was still taking up the preset's frequency error, and the bench failed. Power is judged at tt only, so the run measures it there alone; at tt the window sits at 800.33 MHz.

The correction check first counted every edge with 20 ps or more of error. At ss an edge at -24.6 ps moved vcp up by 0.4 mV, against the error. The pump's own net charge per cycle (up to 1.7 fC over the corners) equals some 60 ps of error at 28 uA, so below that the pump's offset, not the error, sets the kick. The floor is now 60 ps, and the run starts with fb 100 ps late so that its first edge always counts.
