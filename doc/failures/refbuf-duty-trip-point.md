# labon_refbuf: duty 59 % on the sine input

With a standard pfet_01v8 in the self-biased input inverter, its trip point sat at 0.72 V, and the output duty for a 0.4 Vpp sine was 59 % at tt. The feedback resistor makes the average output equal the input bias, so a trip point away from mid-rail becomes a duty error once the output clips. A pfet_01v8_lvt (W = 1.2, L = 0.5 against an NMOS of W = 1, L = 0.5) puts the trip point near 0.9 V, and the duty is now 48 % at tt.
