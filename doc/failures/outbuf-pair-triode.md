# labon_outbuf: input pair in triode with long loads

A trial with PMOS loads of L 0.5 um (W 6 um) needed so much gate-source voltage that the diode nodes sat at 0.46 to 0.6 V while the pair's gates were at 1.27 V.
The pair worked in triode, the output node swung only from 0.35 to 1.55 V and the duty moved by 5 % with the trim's fixed units alone.
The loads went back to L 0.3 um with W 12 um, which puts the diode nodes at 0.55 to 0.78 V and lets the output node swing rail to rail.
