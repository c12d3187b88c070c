# Ring: its own device noise above the jitter budget's share

The ring's noise figures at tt (band 1, vctrl 0.903 V, 801.6 MHz free-running, from the schematic) give L(1 MHz) = -89.8 dBc/Hz through the model's formula, against the -95 dBc/Hz that the jitter budget's ring share needs. The taps give -93.3 dBc/Hz (white -93.3, flicker -113.5) and the tails -92.3 dBc/Hz (white -93.0, flicker -100.6). The tails weigh as much as the taps because a charge on the tail moves the phase about as hard per coulomb as one on a tap (7.8e12 against 8.7e12 rad/C, rms over the cycle) while its white floor is 2.7 times the tap's. About 60 % of the tail's floor is the input pair's noise, which is counted at both ends of the pair as if they were independent, so the tail's share is an estimate of its own.

There is no fix yet. The jitter this gives after the loop's shaping comes from the model once it reads the ring's lines, and the levers are the tail devices' noise (XT and XV) and the ring's swing.
