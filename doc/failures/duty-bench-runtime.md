# duty bench: search too slow for CI

A search with labon_ring itself as the drive took about 65 CPU-seconds for each 320 ns bit, over six minutes a search, because the ring, its loads and the divider buffer are simulated throughout.
A pulse drive with the ring's slow rise and fast fall was no cheaper, since its corners on four sources doubled the time points.
The deck now drives the buffer from a smooth two-tone source with the ring's common mode, peak and crossing slope, runs the whole search in one transient (the code bits are altered at each stop and the run resumed), decides 140 ns after each step and runs one output a sample, about 75 CPU-seconds a search at tt (ten samples took 12.6 CPU-minutes).

With 30 searches in CI that was still 64 CPU-minutes. Each step now reads the detector 3 ns after a reference edge at least 15 % past the det bench's decision time at that supply (77, 97 and 117 ns at ff, tt and ss), the search runs at a 40 ps largest step (see duty-search-coarse-step), and the untrimmed and trimmed duty come from short runs at 20 ps averaged over eight periods. A search takes 40 to 51 CPU-seconds on a quiet machine. Two of nine compared samples ended one trim step away from the old deck's code, both on a borderline bit.
