# CI takes 479 CPU-minutes against 200

The CI run of 19b37af took 478.7 CPU-minutes and 82.6 minutes of wall time on 8 cores. A 2-core machine would need about four hours, past its 120-minute limit. The largest parts were the transistor loop at three corners (about 135 CPU-minutes, its settling run 32 to 36 a corner), the duty trim searches over 30 samples (64), the drift bench (44), osc with the two band-bit faults (57), bias at both temperature ends (37), the model bench with the R2 fault (48) and quad (30). Each came with a row or a fault of this stage of the work, and no total was kept while they were added.

The loop bench now uses the specification's two-run form: a settling run on the transistor reference buffer, detector, pump, filter and bias around a behavioural ring and divider fitted to the corner's sweep, and ten transistor cycles started in lock. The other benches were sized from what they measure: trim steps read at the detector's measured decision time, sample runs that stop at their last timed edge, ring periods timed once the ring's bias has settled, and tap loads on the buffers' input stage. Each change was compared with the old deck at tt, ss and ff (the failure notes on each bench's run time give the figures). The CI run of d06f323 took 183.2 CPU-minutes and 36.4 minutes of wall time on 8 cores. That meets 200 CPU-minutes, but a 2-core machine twice as slow would still need about three hours, so `ci_budget` stays in `signoff/pending`. The loop bench (51 CPU-minutes), the model bench with its R2 fault (33) and the 60 sample runs of duty and quad (42) are the largest parts left.

A second pass held the ring's and the tap loads' bias lines through start-up in the ring sweeps and the osc bench, so that they time four periods right after release (35 to 45 % less a point, and closer to long runs), kept the model bench's fine ring points near the lock points only, widened the step ceilings of its divider, detector and window decks where the figures did not move, ran the detector bench's eight leads one after another on one detector, and swept two pump codes a sweep. The CI runs of 4ffeed4 and 8e8a1e5 took 158.4 and 152.2 CPU-minutes and 31.6 and 29.0 minutes of wall time, with the same figures. What was tried and not kept is in the notes on the loop and model run times, the divider bench and the quad step cap. The rest is the length the figures need: ten transistor cycles at a 25 ps ceiling, the settling run to 40 locked cycles, and a CPU-minute a duty search.

With the I and Q searches in one deck, the jitter estimate's decks at tt (run again under the R2 fault) and the open run, the CI run of 53ba425 took 277.4 CPU-minutes. The duty bench now walks each output from a code predicted by a secant through two direct duty readings, two to four detector reads instead of six (about 45 CPU-minutes for 30 samples against 85). The jitter decks find the edge stages' switching points on slow ramps instead of DC sweeps, whose every point went through gmin stepping under the HSPICE compatibility mode that signoff selects for the kit, and read the kick runs' crossings by a cubic, so the kicks come five cycles apart. The loop decks run on KLU, which leaves every figure as it was, and the open run covers the first five judged cycles, since with the band plates held the ring's frequency moves by under 60 ppm across the span. The CI run of bc2d1e3 (before the open run was cut) took 210.3 CPU-minutes and 2360 s, and that of 06305c7 227.5 CPU-minutes and 2677 s, with every bench 10 to 30 % slower than in the run before, the unchanged ones too. So this machine's CPU time for the same work moves by that much from one run to the next, and `ci_budget` stays in `signoff/pending`. KLU on the small decks, bypass on the loop deck, 64 steps a cycle in the kick deck and a shorter plate settling in the quad bench were tried and not kept (the pending row gives why).
