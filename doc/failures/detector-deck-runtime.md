# Detector deck: five to seven CPU-minutes a corner against 1.5 aimed for

The model bench's detector deck (labon_pfd into labon_cp on its own labon_bias, ref through labon_refbuf and fb from labon_pcount beside labon_scount) took 290, 273 and 327 CPU-seconds at tt, ss and ff with four cycles before its first read and two at each vcp step, and its identical-edge deck 10, 9 and 14. These were run by hand through the bench script on the shared machine with four other workers. With three cycles in both places (the deck as committed) it took 364 CPU-seconds at tt in `signoff sim signoff/labon.toml model --corner tt` (620 for the whole bench there), 328 at ss through the bench script and 398 at ff in plain ngspice. The old detector deck, with identical clock-driver edges, took about 3 CPU-seconds at each corner. The deck runs in the model bench and the loop bench, and again under the R2 fault, so it adds 50 to 60 CPU-minutes to a CI run at these figures, against the 1.5 CPU-minutes a corner it was planned for.

The deck simulates 68 reference cycles at the table's code (27 skews held for two cycles each, two cycles more before the first read, two vcp levels for four cycles each) and six at each of codes 0 and 7, after two short runs that set the reference buffer's start and the first edge's place. Each cycle costs about 900 time points, and most of them fall on the eight pout edges a cycle that clock labon_pcount and labon_scount, not on the detector's edges. The step settings are the loosest that held the charges to 0.015 fC at tt (see the note on the deck's step control), and a wider ceiling gains little because the ceiling only sets the quiet stretches.

What was given back is the old detector deck, about 3 CPU-seconds a corner. Reading every cycle instead of every second one would take the deck to about 40 cycles, but at ff the two cycles of a pair differ by 0.01 to 0.055 fC, so that cut was not made.
