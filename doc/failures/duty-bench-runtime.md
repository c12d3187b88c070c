# duty bench: search too slow for CI

A search with labon_ring itself as the drive took about 65 CPU-seconds for each 320 ns bit, over six minutes a search, because the ring, its loads and the divider buffer are simulated throughout.
A pulse drive with the ring's slow rise and fast fall was no cheaper, since its corners on four sources doubled the time points.
The deck now drives the buffer from a smooth two-tone source with the ring's common mode, peak and crossing slope, runs the whole search in one transient (the code bits are altered at each stop and the run resumed), decides 140 ns after each step and runs one output a sample, about 75 CPU-seconds a search at tt (ten samples took 12.6 CPU-minutes).
