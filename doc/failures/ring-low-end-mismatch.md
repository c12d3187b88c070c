# labon_ring: 600 MHz out of reach at ff in some mismatch samples

The quadrature bench searches band and vctrl for 600 MHz in every mismatch sample. At ff, 2 of 10 samples (samples 1 and 5) ran at 631 and 614 MHz in band 7 at 0.45 V, so they never came within the bench's 1.5 % of 600 MHz and it printed no spacing for them. A third (sample 6) reached 608 MHz just above the window's low end. The nominal ring reaches 590 MHz there (osc bench), only 1.7 % below the target, while device mismatch spreads the ring's frequency by about 3 to 4 % sigma at a fixed band and vctrl. The quadrature itself was fine in those samples (89.9 and 90.5 degrees at the lowest frequency reached). This is not fixed yet. Band 7 needs more reach at ff, as the band plan asks (540 MHz at ff), from more band capacitance or a lower end to the tuning curve. A range row over mismatch at ff would keep it covered.
