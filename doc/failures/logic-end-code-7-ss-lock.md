# Logic bench: the band-7 end-code case at ss locks too late

With the parameter files generated on the ring whose off band plates are held, the logic bench around the model fails end_code_7_ss as well as the three close_step cases. The case sets a target that band 7 reaches at a count of 33.5 and runs the logic from eight start phases. Every phase ends in band 7 and locks, but after 15.61 to 16.58 us against the bench's 15 us.

Only the ss file matters. The logic bench at f7a4987 with just params_ss.txt replaced by the new one fails the case in the same way, and with the ss file from the CI run of 53ba425 (the ring without the hold) it passes. Between those two files band 7 at ss differs by under 0.2 % (303.4 against 303.1 MHz at 0.45 V, 354.8 against 354.9 MHz at 0.85 V, 427.3 against 428.1 MHz at 1.25 V), the ring's gain near the case's lock point (0.65 to 0.75 V) is 124 to 131 MHz/V in both, within 1 %, and the pump code that the table gives band 7 at counts 33 and 34 is 3 in both. The search's path is the same in both (band 4, 6, then 7 from 5.7 us at phase 0); the difference is in the tie. With the old file the kept band's count moved the tie two levels at once (hsel 4 to 2 at 7.35 us), and the 64-cycle count there let the loop close at 10.37 us. With the new one the count called for one level (hsel 3 at 7.37 us); the 64-cycle count there was still fast, so the tie took its one more level (hsel 2 at 10.17 us) and a second 64-cycle count, and the close came at 13.21 us. The case's target needs about 1.5 levels (32 against 33.5 counts, 4.7 %, against about 3.1 % a level), so a 0.2 % move of band 7 takes the count across the rounding between one level and two, and the recount then costs about 2.8 us. The case stays in as a listed miss. A count resolved to half a level, or a shorter recount when the first one is only a little fast, would keep the close inside the lock budget; neither is tried yet.
