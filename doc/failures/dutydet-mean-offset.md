# labon_dutydet: the output's mean is not its crossing duty

The detector compares the mean of the buffer output with mid-rail, but the edges into 100 fF are not mirror images of each other, so the mean sits below the duty measured at the 50 % crossings.
With the first output stage the gap was 0.64 % of duty at tt (50.44 % at the crossings, a mean of 49.80 %).
A stronger last stage (NMOS 8 um, PMOS 16 um) brought it to 0.46 %.
Two small inverters in front of the average made it worse (0.9 %), because their thresholds sit below mid-rail, and were taken out again.
The gap counts against the detector's 0.8 % and is part of every trimmed result of the duty bench; the detector bench drives the detector from a pulse with straight edges and does not see it.
