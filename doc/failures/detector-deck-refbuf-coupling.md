# Detector deck: the reference buffer's coupling drifts for a microsecond

The first detector deck drove ref_in as the loop does, low from time zero and then a 200 ps edge every 20 ns. Its skews came out 10 to 25 ps from where the edges were placed, moving further with every cycle. labon_refbuf couples ref_in onto its self-biased input inverter through 1 pF, and the 190 kohm bias resistor sets a time constant near 200 ns. From a cold start at tt the buffer's delay from the source edge to ref went from 413 ps at the first edge to 630 ps in steady state, most of it over the first microsecond (a scratch deck of the buffer and its two duty-detector loads alone, 70 cycles).

The deck now starts ref_in at a level that leaves the coupling capacitor near its steady charge. A first short run reads the mean of the inverter's input and output over one cycle, and the level is moved by their difference, because in steady state no mean current flows in the bias resistor. The source falls half a cycle before the first edge, as it would in a running loop. A second short run then places the first reference edge from the first fb edge. With the same buffer alone, one correction left 2.1 ps of drift over the next microsecond, against 32 ps when the source simply started at vdd/2.

The measured skews are what the model reads, so the drift left does not bias the table, and the few ps of drift cannot move a held-out row onto a table row.

A measure also keeps only about seven digits, so crossing times near 1 us came out in 0.1 ps steps. Every time is now taken from the start of its cycle's window (trig at the window's start).
