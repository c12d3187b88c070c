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
