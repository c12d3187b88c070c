# duty bench: search too slow for CI

A search with labon_ring itself as the drive took about 65 CPU-seconds for each 320 ns bit, over six minutes a search, because the ring, its loads and the divider buffer are simulated throughout.
A pulse drive with the ring's slow rise and fast fall was no cheaper, since its corners on four sources doubled the time points.
The deck now drives the buffer from a smooth two-tone source with the ring's common mode, peak and crossing slope, runs the whole search in one transient (the code bits are altered at each stop and the run resumed), decides 140 ns after each step and runs one output a sample, about 75 CPU-seconds a search at tt (ten samples took 12.6 CPU-minutes).

With 30 searches in CI that was still 64 CPU-minutes. Each step now reads the detector 3 ns after a reference edge at least 15 % past the det bench's decision time at that supply (77, 97 and 117 ns at ff, tt and ss), the search runs at a 40 ps largest step (see duty-search-coarse-step), and the untrimmed and trimmed duty come from short runs at 20 ps averaged over eight periods. A search takes 40 to 51 CPU-seconds on a quiet machine. Two of nine compared samples ended one trim step away from the old deck's code, both on a borderline bit.

Searching I and Q together in each sample (see duty-bench-quadrature-runtime) raised a sample to 137 to 194 CPU-seconds in the CI run of 53ba425, about 85 CPU-minutes for the 30 samples. The deck now lets the detector decide only the last steps. The untrimmed run at mid code also gives each output's mean against its detector's reference, a four-period run at 20 ps gives a second point at the code that a gain of 0.22 % of vdd a code would centre, and each output starts at the secant's zero and walks one code a read until its decision flips, both outputs in the same reads. The reads keep their length and the 40 ps ceiling. Every sample took two to four reads instead of six.

| corner | six-step search, CI run of 53ba425 (CPU-s a sample) | walk (CPU-s a sample) | reads | codes moved |
|---|---|---|---|---|
| tt | 170.3 | 76.6 | 2 to 3 | 11 of 20 |
| ss | 181.8 | 76.3 | 2 to 4 | 8 of 20 |
| ff | 161.1 | 57.0 | 2 to 3 | 12 of 20 |

The walk's figures are the means of `signoff sim signoff/labon.toml duty` at each corner on a machine that other runs shared, where the load alone spread two-read samples at tt from 50 to 78 CPU-seconds. Three of the moved codes, all at ff, are two steps from the old ones and the rest one step. They come from the detector's hysteresis (see dutydet-hysteresis): the walk reaches the flip from one side, and the six-step search from both in turn. The worst duty_pct is 50.77, 50.91 and 50.72 % at tt, ss and ff, against 50.77, 50.91 and 50.79 % before.

Three other forms were weighed and not kept. A search that took its next code from the average's distance to its reference, run at all three corners, needed the same reads at tt and ss and one more in one of the ten ff samples, because that distance leaves out the comparator's own offset. Holding a finished output's drive quiet made a read about 30 % cheaper (42 against 60 CPU-seconds for 203 ns at tt), about 3 CPU-seconds a sample over the runs above, so it was left out. Searching I and Q one after the other with the other output quiet was not run: from the same figures it would cost more than the pair, because each walk then needs its own reads at 0.7 of the pair's cost.

In the CI run of d46683a the 30 samples still took 48.7 CPU-minutes, 83 CPU-seconds a sample at tt. We measured one sample phase by phase with ngspice's `rusage` in a scratch copy run under `signoff sim` (tt, sample 1, two reads, 38,900 Newton iterations and 67 CPU-seconds). The walk took 30,500 of the iterations and 51 of the CPU-seconds. Passes 0, 1 and 2 took about 3,100, 2,000 and 3,100 iterations, and each of the five initial solutions, gmin stepping included, about 190. An iteration costs about the same throughout, three quarters of it in the device load. Of the walk's 203 ns, 137 ns ran at the 40 ps ceiling and the rest at 10 to 40 ps around the outputs' edges, with about 15 % of its steps rejected. So the reads' length and ceiling, which stay, set four fifths of a sample, and a read costs about 15,000 iterations while both outputs walk.

Two changes were kept. The held drive, left out above, is now in the deck: an output that has finished its walk has its drive held at its peak while the other output walks on, and the full drive comes back for pass 2. That takes about a fifth off such a read. Each pass now stops 150 ps after the last rise it can measure, at 13.4 ns for eight periods and 8.4 ns for four instead of 14 and 9 ns. Every code and every printed figure of the 30 samples is the same as in the CI run of d46683a.

| corner | iterations a sample, old | iterations a sample, new | CPU-s a sample, old | CPU-s a sample, new | codes moved | worst duty_pct |
|---|---|---|---|---|---|---|
| tt | 47,773 | 46,317 | 62.7 | 61.9 | 0 of 20 | 50.77 % |
| ss | 54,048 | 52,217 | 51.8 | 51.1 | 0 of 20 | 50.90 % |
| ff | 49,141 | 47,093 | 48.9 | 47.2 | 0 of 20 | 50.74 % |

Old and new ran side by side at each corner, one sample at a time each, with a final `rusage` added, on a machine that other runs shared. The iteration counts repeat exactly and the CPU times do not. The old deck's tt sample 1 took 43 to 67 CPU-seconds in four runs on the same afternoon, against 82 in the CI run. The saving is 4 to 7 % of the iterations in samples where one output finishes a read before the other, about 1 % in the rest and 3 to 4 % at each corner, so the bench stays near 47 CPU-minutes in a CI run like that of d46683a. The aim of 55 CPU-seconds a sample at tt would need a cheaper read, and every way to one that we found moves the figures.

These were measured and not kept:

- trtol=10 in the walk gave 7 % fewer time points in a three-read sample, but the mean of clk_i over the first read of tt sample 1 moved by 0.16 % of vdd and both of that read's decisions flipped.
- KLU, tried again because factor and solve are a sixth of the walk, gave the same iterations and about a sixth less factor and solve time, about 3 % of a run. Pass 1's mean excess at tt sample 3 moved by 0.005 % of vdd, which started the walk a code higher (it ended at the same codes).
- The trimmed duty taken from the walk's reads at the final codes instead of from pass 2 was 50.53 and 50.55 % at tt sample 2, against 50.68 and 50.65 % from pass 2 at 20 ps.

Passes 0 and 1 in one transient, a coarser ceiling or a shorter lead-in in those passes, and starting values kept from the first operating point were not run. Each would change the passes' mean excess by more than rounding, and the secant rounds those to codes. In the CI run of d46683a, 10 of the 111 roundings lie within 0.02 codes of an edge, the nearest 0.0025 codes (0.0006 % of vdd, tt sample 10's first prediction), so any such change can move a walk's start. The initial solutions are only 2 % of a sample in any case.
