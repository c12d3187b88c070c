# Drift bench: a shortened run missed the slowest band

To cut the drift bench's run time, the transient was first shortened from 36 ns to 26 ns while it still waited 10 ns and timed five periods. At ss and -40 C band 6 runs near 400 MHz, its fifth period fell past 26 ns, and the run gave no figure. The wait was measured instead: four periods timed from 5 ns after the swing first reaches 0.4 V read at most 0.45 % slower than four periods timed from 20 ns, at the slowest band at ss and -40 C (316.4 against 317.7 MHz at 0.45 V, 403.9 against 404.8 MHz at 1.25 V). The bench now times four periods from 5 ns and runs 24 ns.

Two further cuts were tried for the CI budget. A 30 ps step ceiling in place of 20 ps took 38 % off the eight vmid points at -40 C and 1.71 V (tt) but moved their frequencies by -0.06 to -0.11 %, more than the 0.05 points of percent the figures may move, so it was not kept. The operating point of every point first tried plain Newton iteration, about 100 iterations that always failed, before gmin stepping, and the bench now skips that try with noopiter. Every point at tt, ss and ff reads the same to the printed digits as in the CI run of d46683a. The saving is about 3 % of the Newton iterations, less than this machine's spread: run back to back with the old deck, the runs took 173, 175 and 147 CPU-seconds against 200, 156 and 130 at tt, ss and ff.

