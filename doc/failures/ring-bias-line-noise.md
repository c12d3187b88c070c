# labon_ring: the tails' gate line carried the bias block's noise into the ring

The ring's tails mirror ib_ring twelve times a stage, and the ring follows that line about five times harder than vctrl. With the line taken straight from labon_bias behind a diode, its noise went into the ring unfiltered and would alone have used up most of the jitter budget.

The cell now feeds the tails from nbias, behind 200 kohm of res_high_po with 20 pF of MIM to vss (a pole near 40 kHz), and bias_fast bypasses the resistor from start until the search.

The loop noise decks of the model bench measure both sides of the filter at the N = 16 lock point (band 1, vctrl 0.903 V, 800 MHz) at tt on the schematic, with bias_fast low:

| figure | before the filter (ib) | after the filter (nbias) |
|---|---|---|
| line noise at 100 kHz (nV/rtHz) | 119.6 | 47.2 |
| line noise at 1 MHz (nV/rtHz) | 57.7 | 3.06 |
| line noise at 10 MHz (nV/rtHz) | 28.2 | 0.24 |
| frequency noise at 1 MHz (Hz/rtHz) | 143 | 7.6 |

The ring's gain on the line is 2.48 GHz/V and on vctrl 0.519 GHz/V, a ratio of 4.8, both from transients with the line and vctrl shifted (1 % of ib, 1.48 mV on nbias, and 5 mV on vctrl, each doubled within 0.3 % of twice the move). The filtered figures include the 200 kohm resistor's own noise, which dominates at 100 kHz.
