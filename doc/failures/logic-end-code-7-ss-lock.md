# Logic bench: the band-7 end-code case at ss locks too late

With the parameter files generated on the ring whose off band plates are held, the logic bench around the model fails end_code_7_ss as well as the three close_step cases. The case sets a target that band 7 reaches at a count of 33.5 and runs the logic from eight start phases. Every phase ends in band 7 and locks, but after 15.61 to 16.58 us against the bench's 15 us.

Only the ss file matters. The logic bench at f7a4987 with just params_ss.txt replaced by the new one fails the case in the same way, and with the ss file from the CI run of 53ba425 (the ring without the hold) it passes. Between those two files band 7 at ss differs by under 0.2 % (303.4 against 303.1 MHz at 0.45 V, 354.8 against 354.9 MHz at 0.85 V, 427.3 against 428.1 MHz at 1.25 V), the ring's gain near the case's lock point (0.65 to 0.75 V) is 124 to 131 MHz/V in both, within 1 %, and the pump code that the table gives band 7 at counts 33 and 34 is 3 in both. The cause of the extra microsecond was not found. We have not yet looked at the search's path through the bands for this case. The case stays in as a listed miss until it is explained.
