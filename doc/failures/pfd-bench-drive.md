# PFD testbench: inputs, load and overlap unlike the loop's

The PFD testbench drove ref and fb from kit inverters behind 200 ohm, fed by 60 ps pulses, and loaded labon_pfd with a stand-in pump of W = 2 switches on ideal 70 uA sources. In the loop, ref comes from labon_refbuf with edges of about 100 ps (20 to 80 %) and fb from labon_pcount with about 160 ps at tt, and the detector drives labon_cp, whose NAND and NOR inputs are 2.2 to 3.0 um. The bench also read the reset overlap as the width of UP, which includes the time by which UP rises before DN.

The bench now takes ref from the loop's source form through labon_refbuf, loaded by the detector and two labon_dutydet clock inputs, and fb from labon_pcount at M = 4 beside labon_scount, clocked by a 200 MHz pout through two kit inverters. labon_cp at code 3 on its own labon_bias is the load, with vcp held at 0.85 V. Lock is set by moving the reference source until both inputs cross mid-rail within 1 ps of each other, and the overlap is the time both UP and DN are above vdd/2. In the first run of the new testbench at tt (schematic) the overlap reads 199.5 ps at -40 C and 186.5 ps at 125 C, where the UP width reads 223.6 and 211.8 ps.

Two things came up while writing it. The measured edge is fb's second after reset and ref's third, so that the 2 ns reference lead keeps the pulse delay positive; a first draft gave ngspice a negative delay and read a 1.55 ns UP width for a 2 ns lead. labon_refbuf's input is AC coupled, so its delay still moves by some picoseconds a cycle at the third edge; lock is set on that edge itself, so the alignment holds, but the buffer is not yet in its steady state.
