# labon_outbuf: narrow input pair loses headroom at ss

A trial with a narrower pair (W 0.42 um, L 0.5 um) to lower gm further gave too much trim at tt (12.9 to 69.8 % over the codes) and at ss the output stopped toggling at code 0 and code 31.
Its larger gate-source voltage left the tail mirror almost no headroom at 1.71 V and 125 C.
The pair was kept at W 1 um, L 0.5 um.
