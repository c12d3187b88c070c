# Detector deck: five to seven CPU-minutes a corner against 1.5 aimed for

The model bench's detector deck (labon_pfd into labon_cp on its own labon_bias, ref through labon_refbuf and fb from labon_pcount beside labon_scount) took 290, 273 and 327 CPU-seconds at tt, ss and ff with four cycles before its first read and two at each vcp step, and its identical-edge deck 10, 9 and 14. These were run by hand through the bench script on the shared machine with four other workers. With three cycles in both places (the deck as committed) it took 364 CPU-seconds at tt in `signoff sim signoff/labon.toml model --corner tt` (620 for the whole bench there), 328 at ss through the bench script and 398 at ff in plain ngspice. The old detector deck, with identical clock-driver edges, took about 3 CPU-seconds at each corner. The deck runs in the model bench and the loop bench, and again under the R2 fault, so it adds 50 to 60 CPU-minutes to a CI run at these figures, against the 1.5 CPU-minutes a corner it was planned for.

The deck simulates 68 reference cycles at the table's code (27 skews held for two cycles each, two cycles more before the first read, two vcp levels for four cycles each) and six at each of codes 0 and 7, after two short runs that set the reference buffer's start and the first edge's place. Each cycle costs about 900 time points, and most of them fall on the eight pout edges a cycle that clock labon_pcount and labon_scount, not on the detector's edges. The step settings are the loosest that held the charges to 0.015 fC at tt (see the note on the deck's step control), and a wider ceiling gains little because the ceiling only sets the quiet stretches.

What was given back is the old detector deck, about 3 CPU-seconds a corner. Reading every cycle instead of every second one would take the deck to about 40 cycles, but at ff the two cycles of a pair differ by 0.01 to 0.055 fC, so that cut was not made.

Three cuts brought it down. fb now comes through labon_pcount's own last two stages (its TSPC stage, with its clock held high, and its output stage), read from the netlist as simulated, with labon_scount's fb input on fb and the counters unclocked, and fb stays high for half a cycle so that its fall shares ref's time steps. Past 60 ps each skew is read on its first cycle, where the pair's spread is under 1 % of the charge, and the table's rows beyond 60 ps are 80, 160, 240 and 300 ps. The code checks and the identical-edge deck serve the model bench's rows only, so the loop bench, which runs the deck for its parameter file, leaves them out. Run by hand through the bench script on the shared machine, the deck took 90 CPU-seconds at tt for a parameter file alone, and 119, 111 and 127 at tt, ss and ff with its checks (13 more for the identical-edge deck). The copy of fb's stages gives a 95.4 ps edge at tt against 99.1 ps from the whole counter in the PFD testbench's drive, about 0.07 fC of zero-skew charge at the table's slope.
