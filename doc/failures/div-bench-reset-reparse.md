# Divider bench: run-time cuts, kept and not

The div bench takes 145 to 159 CPU-seconds a corner in CI. Three cuts were tried on it and none was taken, because the runs came out no faster when the old and new decks were run side by side.

Each ratio and reset time is set with `alterparam` and `reset`, and `reset` parses the whole netlist again, about a CPU-second each time and ten times a run. Setting the ratio bits and the reset on their sources with `alter` instead, running the 1.3 GHz prescaler in a 70 ns run of its own with the divider under test switched off, and using KLU moved the first-edge figures by 5e-4 ck periods at most. Side by side at ss the new deck took 149 CPU-seconds against 154, and at tt 170 against 162, or 135 against 121 without KLU. The prescaler's own run costs about as much as its edges did in the first run.

trtol=1 with a 30 or 50 ps cap took 60 % more time than the fixed 20 ps step, because the truncation error already sets the step at every ck edge.

A wider step ceiling did pay once trtol was left at its default. With `tran 20p tstop 0 40p` in both runs, the old and new decks run back to back took 99.6 against 71.1 CPU-seconds at tt, 95.8 against 61.2 at ss and 117.0 against 82.1 at ff. Against the CI run of d46683a the ratios moved by 9e-4 at most (N = 15 at ss, elsewhere 3e-4), first_offset_ck by 0.0035 ck at most and first_offset_min_ck by 1.4e-4 ck, and presc_fmax_ok stayed 1. A 60 ps ceiling took 82 CPU-seconds at tt, but the ratios moved by up to 1e-3, a tenth of their window, so 40 ps was kept.
