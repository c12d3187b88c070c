# Drift bench: a shortened run missed the slowest band

To cut the drift bench's run time, the transient was first shortened from 36 ns to 26 ns while it still waited 10 ns and timed five periods. At ss and -40 C band 6 runs near 400 MHz, its fifth period fell past 26 ns, and the run gave no figure. The wait was measured instead: four periods timed from 5 ns after the swing first reaches 0.4 V read at most 0.45 % slower than four periods timed from 20 ns, at the slowest band at ss and -40 C (316.4 against 317.7 MHz at 0.45 V, 403.9 against 404.8 MHz at 1.25 V). The bench now times four periods from 5 ns and runs 24 ns.
