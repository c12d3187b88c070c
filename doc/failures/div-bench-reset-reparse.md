# Divider bench: cuts that did not pay

The div bench takes 145 to 159 CPU-seconds a corner in CI. Three cuts were tried on it and none was taken, because the runs came out no faster when the old and new decks were run side by side.

Each ratio and reset time is set with `alterparam` and `reset`, and `reset` parses the whole netlist again, about a CPU-second each time and ten times a run. Setting the ratio bits and the reset on their sources with `alter` instead, running the 1.3 GHz prescaler in a 70 ns run of its own with the divider under test switched off, and using KLU moved the first-edge figures by 5e-4 ck periods at most. Side by side at ss the new deck took 149 CPU-seconds against 154, and at tt 170 against 162, or 135 against 121 without KLU. The prescaler's own run costs about as much as its edges did in the first run.

trtol=1 with a 30 or 50 ps cap took 60 % more time than the fixed 20 ps step, because the truncation error already sets the step at every ck edge.
