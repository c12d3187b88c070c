# Bias bench: a long run at ff and a final-value check too loose to shorten it

In CI the bias bench took 956 CPU-seconds at ff and -40 C against 195 to 341 at the other points. The three labon_outbuf instances on the ring's taps switch their CMOS output stages into 100 fF, fastest at ff and -40 C, and that run needed 20 435 accepted and 4 529 rejected time points and 320 000 Newton iterations. With labon_tapload in their place it needed 12 534 points and 60 000 iterations. The bias sees only the buffers' input stage, which labon_tapload copies with the same ib diode, tail and trim sinks, and every figure stayed within 2.1 ns and 0.001 uA. The bench now loads every tap with labon_tapload.

Shortening the run then showed that the final-value check (the last 100 ns against the 100 ns before, within 0.2 %) does not guard the settling figures. The outputs creep on for hundreds of ns after they enter the 1 % band. A 700 ns run passed the check at every corner and read settling up to 5.6 ns short at ss and 125 C. The check now asks for 0.01 %, which a 900 ns run fails at ss and 125 C (0.013 %), and the run is 1 us long, where the outputs move by 0.0034 % at most and every settling time lies within 0.1 ns of the 1.25 us run. The step went from 100 to 150 ps, which reads every settling time within 1.1 ns of 25 ps steps at ff and -40 C and at ss and 125 C, where 100 ps read up to 1.6 ns off. A run now takes 28 to 35 CPU-seconds.
