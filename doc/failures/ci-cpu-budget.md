# CI takes 479 CPU-minutes against 200

The CI run of 19b37af took 478.7 CPU-minutes and 82.6 minutes of wall time on 8 cores. A 2-core machine would need about four hours, past its 120-minute limit. The largest parts are the transistor loop at three corners (about 135 CPU-minutes, its settling run 32 to 36 a corner), the duty trim searches over 30 samples (64), the drift bench (44), osc with the two band-bit faults (57), bias at both temperature ends (37), the model bench with the R2 fault (48) and quad (30). Each came with a row or a fault of this stage of the work, and no total was kept while they were added.

Two cuts are in: the ring sweeps load their taps with the buffers' input stage (0.41 of the CPU time, within 0.03 % of frequency), and the loop bench's coarse sweep at tt went from 543 to 179 CPU-seconds between two CI runs (the first on a loaded machine). The rest is not fixed. The specification's two-run form for the loop (behavioural settling plus ten transistor cycles started in lock) is the largest remaining cut; shorter sample runs and faults aimed at shorter benches are the others. The item stands in `signoff/pending` as `ci_budget`.
