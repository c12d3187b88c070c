# Ring impulse sensitivity: crossing error from the fixed time step

The first reading of the kick runs took each kick's shift from the crossing offset against the unkicked run, averaged over the three crossings before the next kick. At 100 fixed steps a cycle the offsets carried steps of 40 to 55 fs every five to eight cycles that did not scale with the kick (the 1 % and the 2 % run showed the same step at the same crossing), besides a slow drift of about 10 fs a cycle after each kick. The unkicked run's own periods showed the cause: its period error repeats as the waveform slides along the time grid, and a run shifted by a kick meets the same error at other cycles. Against shifts of 0.01 to 3 ps this spoiled the smaller kicks. Leaving the step to the error control (at most 25 steps a cycle) was worse, with offsets wandering by 1 to 2 ps, and a tighter reltol (1e-4) left the steps as they were.

The bench now fits a line to the offsets over each interval between kicks, from the third crossing after a kick to the last before the next, and takes the step between the lines on either side at the kick's time. At tt the doubled kicks then give 1.984 (tap) and 2.021 (tail) times the single ones, and the bench fails outside 1.94 to 2.06.

Most of the pattern was the straight line between the two output points either side of a crossing. Read as the root of a cubic through those four points, the jumps of 40 to 70 fs in the unkicked run's period every five cycles went away. What is left is the ring's slow drift (the period shortening by about 12 fs a cycle) and steps of up to 30 fs where the kick train's breakpoints cut the time step, which every run shares. On the kick runs of the CI run of 53ba425, lines from 1.5 cycles after a kick and up to five cycles long then gave every Gamma within 0.001 of lines from 2.5 cycles and up to ten cycles long, where the straight-line reading had moved Gamma by 0.034 rms at eight cycles and failed the tail's linearity at seven (2.087). The kicks now come five cycles apart, after 20 settling cycles instead of 30, and the kick deck took 201 CPU-seconds at tt, 223 at ss and 242 at ff in runs of the model bench outside CI (469 at tt in the CI run). The step stays at 100 a cycle.

A trial at 64 steps a cycle with the cubic reading, on the ring with its band plates held, took the kick deck from 325 to 164 CPU-seconds at tt but read the tap kicks' doubling ratio as -36.7, so the bench printed no jitter figure. It was not kept.

A second trial at 80 steps a cycle, on the CI deck of d46683a at tt, took 182 CPU-seconds in a scratch run and read the tail kicks' doubling ratio as 1.909, outside 1.94 to 2.06. It also moved the tap's gamma_dc from -0.063 to -0.084 and the tail's from -0.033 to -0.084, which took the jitter estimate from 14.21 to 18.27 ps, so the flicker part of the estimate depends on the grid, and the step stays at 100 a cycle.
