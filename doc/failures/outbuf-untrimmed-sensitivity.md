# labon_outbuf: where the untrimmed duty spread comes from

The duty bench reads 2.26, 2.45 and 2.09 % sigma of untrimmed duty at tt, ss and ff, over the 2 % row. To find the devices behind it, we ran the bench's untrimmed read alone in scratch decks, at the bench's own drive and with the sign-off's ngspice start-up file (seeds 1 to 3 gave the CI samples' figures to the last digit). Thirty seeds at tt gave 2.00 % sigma and at ss 2.28 %.

With mismatch off, a voltage source in series with one gate gives each device's weight. At tt, in duty per millivolt of gate offset:

| device | role | weight (% per mV) |
|---|---|---|
| Xm4 | PMOS mirror into the converter node, up current | 0.25 |
| Xm6 | PMOS mirror into the NMOS mirror, down current | 0.23 |
| Xm8 | degenerated NMOS mirror, down current | 0.10 |
| Xm1 | input pair | 0.045 |
| Xn1, Xp1 | first inverter's trip point | 0.03 |

The kit gives 4.8 mV sigma of Vgs difference between two of the PMOS mirror devices (W 4 um, L 0.3 um, mult 3) at 80 uA, so each PMOS mirror pair alone brings about 1.1 to 1.2 % of duty sigma, and the two together about 1.6 %. The NMOS mirror, the pair and the inverter add a few tenths in quadrature.

Three quick resizes of the PMOS mirrors were worse. Doubling their area (mult 6) gave 2.30 % at tt and moved the mean duty by 3 %. The same area at about twice the overdrive (W 2 um, L 0.6 um) gave 10.9 % and W 3 um, L 0.45 um gave 2.6 %, both with a lower mean. Source degeneration of 750 ohm gave 4.2 %, because the resistors' own mismatch and the slower mirrors outweigh the gain. The converter's duty follows the relative delay of its up and down paths, and the larger or slower mirrors change that delay more than they cut the offset. Bringing the spread under 2 % seems to need a change to the converter itself rather than a resize. It is not made yet, so `duty_untrimmed` stays in `signoff/pending`.
