# CI takes 479 CPU-minutes against 200

The CI run of 19b37af took 478.7 CPU-minutes and 82.6 minutes of wall time on 8 cores. A 2-core machine would need about four hours, past its 120-minute limit. The largest parts were the transistor loop at three corners (about 135 CPU-minutes, its settling run 32 to 36 a corner), the duty trim searches over 30 samples (64), the drift bench (44), osc with the two band-bit faults (57), bias at both temperature ends (37), the model bench with the R2 fault (48) and quad (30). Each came with a row or a fault of this stage of the work, and no total was kept while they were added.

The loop bench now uses the specification's two-run form: a settling run on the transistor reference buffer, detector, pump, filter and bias around a behavioural ring and divider fitted to the corner's sweep, and ten transistor cycles started in lock. The other benches were sized from what they measure: trim steps read at the detector's measured decision time, sample runs that stop at their last timed edge, ring periods timed once the ring's bias has settled, and tap loads on the buffers' input stage. Each change was compared with the old deck at tt, ss and ff (the failure notes on each bench's run time give the figures). The CI run of d06f323 took 183.2 CPU-minutes and 36.4 minutes of wall time on 8 cores. That meets 200 CPU-minutes, but a 2-core machine twice as slow would still need about three hours, so `ci_budget` stays in `signoff/pending`. The loop bench (51 CPU-minutes), the model bench with its R2 fault (33) and the 60 sample runs of duty and quad (42) are the largest parts left.

A second pass held the ring's and the tap loads' bias lines through start-up in the ring sweeps and the osc bench, so that they time four periods right after release (35 to 45 % less a point, and closer to long runs), kept the model bench's fine ring points near the lock points only, widened the step ceilings of its divider, detector and window decks where the figures did not move, ran the detector bench's eight leads one after another on one detector, and swept two pump codes a sweep. The CI runs of 4ffeed4 and 8e8a1e5 took 158.4 and 152.2 CPU-minutes and 31.6 and 29.0 minutes of wall time, with the same figures. What was tried and not kept is in the notes on the loop and model run times, the divider bench and the quad step cap. The rest is the length the figures need: ten transistor cycles at a 25 ps ceiling, the settling run to 40 locked cycles, and a CPU-minute a duty search.

With the I and Q searches in one deck, the jitter estimate's decks at tt (run again under the R2 fault) and the open run, the CI run of 53ba425 took 277.4 CPU-minutes. The duty bench now walks each output from a code predicted by a secant through two direct duty readings, two to four detector reads instead of six (about 45 CPU-minutes for 30 samples against 85). The jitter decks find the edge stages' switching points on slow ramps instead of DC sweeps, whose every point went through gmin stepping under the HSPICE compatibility mode that signoff selects for the kit, and read the kick runs' crossings by a cubic, so the kicks come five cycles apart. The loop decks run on KLU, which leaves every figure as it was, and the open run covers the first five judged cycles, since with the band plates held the ring's frequency moves by under 60 ppm across the span. The CI run of bc2d1e3 (before the open run was cut) took 210.3 CPU-minutes and 2360 s, and that of 06305c7 227.5 CPU-minutes and 2677 s, with every bench 10 to 30 % slower than in the run before, the unchanged ones too. So this machine's CPU time for the same work moves by that much from one run to the next, and `ci_budget` stays in `signoff/pending`. KLU on the small decks, bypass on the loop deck, 64 steps a cycle in the kick deck and a shorter plate settling in the quad bench were tried and not kept (the pending row gives why).

The next pass cut inside five groups of benches, each compared with the CI run of d46683a at tt, ss and ff. The quad bench starts its operating point from a nodeset table that `benches/nodeset_table.sh` writes from a tt run's log, so it no longer goes through gmin stepping, and runs with device bypass: 29 to 43 % less CPU a sample back to back, every found band the same and spacing_deg within 0.015 degrees. The osc bench has a table of its own (2 to 7 % fewer Newton iterations). The model bench's pump deck runs both directions on one biased pump, and the hold levels run on a pump of their own instead of beside the filter's ring, which halves the pump deck and takes seven eighths off the filter deck with every figure the same to the printed digit. That cut counts three times, in the model bench, in the R2 fault and in the loop bench's block decks. The divider bench runs at a 40 ps ceiling (a third off, ratios within 9e-4), the pump bench reads its code sweeps off 40 levels of one transient, because under the compatibility mode every DC sweep point starts cold, and the duty bench holds a finished output's drive and ends each pass after its last measured rise (3 to 4 % of its iterations, every code and duty as before). Tried and not kept, with the figures in each bench's own note: bypass in the loop's settling run (locked count and step mismatch moved), the settling run's duty detectors cut down to their latch (about 1.2 CPU-minutes a CI run for an edit of the netlist inside the bench), the open run over four cycles (tran_mismatch moved by 0.6 points), the three N = 16 runs in one process (no gain), the ring sweeps timed from release without the skipped period (bw_min at ff moved 0.67 %), the kick deck at 80 steps a cycle (the tail's doubling ratio 1.909), the divider at 50 ps, trtol and KLU in the duty walk (decisions and a start code moved), a 4 ns plate settling in the quad bench, and a 30 ps ceiling in the drift bench (frequencies moved by up to 0.11 %).

The benches also took far less CPU time when run one bench at a time with `signoff sim` than in CI: the same duty sample took 43 to 67 CPU-seconds there against 82 in CI. The cause is how many runs share the machine. One settling deck of the loop bench (400 ns), run as 1, 2, 4, 6 and 8 copies at once on the idle machine, took 36 to 40, 37 to 39, 38 to 42, 47 to 55 and 51 to 55 CPU-seconds a copy. Past four at once, each run gets about three quarters of the speed, so eight runs at a time give half again the throughput of four for a third more CPU time. `.ci/run` now passes at most four jobs to `make test`. The CI run of fb4e69d took 149.1 CPU-minutes and 2796 s of wall time with four jobs on 8 cores, against 223.4 and 2584 s for d46683a with eight, and every figure came out as before to within small moves (the largest were 0.017 degrees of quadrature, 0.0035 ck of the divider's first offset and 0.004 points of pump mismatch at ss, 125 C). On a 2-core machine of the same speed that is about 75 minutes, and on one twice as slow about 150.

A clean clone of 2a01160, which adds only the ring's own configuration (its DRC, extraction and checks, about 20 CPU-seconds), took 199.5 CPU-minutes and 3772 s with the same four jobs. Every bench ran about a third slower than in the run of fb4e69d (duty 47.2 against 29.2 run-minutes, loop 54.8 against 40.9) with the machine otherwise idle, so the budget is met in both runs but with no margin on a slow day, and `ci_budget` is back in `signoff/pending` with the ripple run and the extraction still to come.

The detector and pump's charge against skew came next, measured at each corner in the model bench with the loop's own edges, with the PFD bench driven and loaded as the loop drives it and the settling run's fb through the counters. A clean clone of 1316b2c took 90.1 CPU-minutes and 1942 s, but on a fast day: the duty bench, which did not change, took 13.1 run-minutes against 29.2 and 47.2 in the runs of fb4e69d and 2a01160. Scaled to the slowest run seen, by the duty bench or by the ratio of 2a01160's whole run on the slowest and fastest machines (199.5 against 62.5 CPU-minutes), the run would take about 290 to 325 CPU-minutes, so the budget is missed. The detector deck took five to seven CPU-minutes a run at first and about 100 CPU-seconds after three cuts (fb through the counter's own last stages without clocking the counter, one cycle a skew past 60 ps, the code and identical-edge checks in the model bench only); it runs nine times, in the model and loop benches and under the R2 fault. The PFD bench's real drive and load took its six runs from about 0.7 to 2.8 CPU-minutes, and the settling runs, sized on the pump's DC current now that the analysis' current is the detector's slope, from 71, 81 and 65 to 92, 113 and 79 cycles.
