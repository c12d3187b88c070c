# First fb edge after the close arrives 2.6 to 5.2 ns early

The logic bench around the loop model checks the close step at every N at tt, ss and ff, and the
first fb edge after div_rst is released comes 2.6 to 5.2 ns before the reference edge it is
compared with, against the 1 ns the close step needs. The loop still locks in every case, but it
starts each acquisition from a phase step of about a fifth of a period.

The logic releases div_rst on a rising reference edge, so the first fb edge should come one
reference period, N ck periods, later. The model bench's divider deck measures 10.0 to 13.5 ck
periods from release to the first fb edge (divider_first, N = 12 to 16), two to three short of N,
because the program and swallow counters leave reset part way through their count.

Not fixed yet. The counters should leave reset in the state that gives exactly N ck periods for
the first fb cycle; the case close_step_C stays in the bench as a listed miss until they do.
