# labon_outbuf: trim switch drivers stall at ss and -40 C

The trim switches' gate drivers run from vcas (about 0.85 V) so that the switches act as cascodes.
At ss and -40 C their standard-Vt devices sat in subthreshold: with bit 5 low, t5b settled at 0.49 V instead of vcas and g5 at 0.87 V instead of 0 V.
In the duty bench, where the bits change in the middle of a transient, the trim then went the wrong way and code 0 gave 58.7 % against 54.1 % at mid code, so every search ended at code 0.
The buf bench did not show it, because each of its codes starts from a fresh operating point, where the stalled nodes still settle.
The drivers' PMOS (and the NMOS of the second inverter, whose gate swings only to vcas) are now lvt, and the same search ends at code 7 with 50.5 %.
