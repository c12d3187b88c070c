# Charge pump bench: eight code sweeps, each started over

Most of the cp bench's time goes into the code sweeps. Run as sign-off runs it, with the kit's HSPICE compatibility mode, every point of every sweep falls back to gmin stepping, about 1.5 CPU-seconds a point, and each of the eight sweeps of five points also paid its own start.

The deck now sweeps c0 as a second source inside vclamp, so that four sweeps of ten points cover the eight codes. The vmid current is taken from the two sweep points around vmid by the same straight-line interpolation that meas uses. Every figure at tt, ss and ff at both temperature ends is unchanged to the printed digits against the CI run of d06f323, except three currents that move in the sixth digit. Run side by side with the old deck at tt and -40 C, a run took 69 CPU-seconds against 74.

A transient that steps the code and vclamp through the 40 points in place of the sweeps was tried and not taken. After 100 ns a step the currents were still up to 0.3 % from their DC values.

Every point of those sweeps still started cold, because of the compatibility mode (see "Charge pump bench: every sweep point falls back to gmin stepping"). The 40 points are now levels of one transient, 2 us a level, whose vclamp and code bits come from PWL waveforms built in the control block. A transient carries its solution from step to step, and once the pumps have settled the step grows to 1 us, so the 40 levels take about 5700 Newton iterations against some 13300 for the four sweeps at tt and -40 C. The earlier try held each step 100 ns and left the currents up to 0.3 % off. At 2 us a level the reading 1 us before the end of a level agrees with the end within about 2e-5, and the deck gives no code figures if any level moves by more than 0.02 % over that microsecond. Two traps were met on the way. The compatibility mode takes a transient's operating point from the sources' DC values and not from their waveforms at time zero, so the DC values are set to the first level, and the pulse on en is held high.

Against the CI run of d46683a, at tt, ss and ff and both temperature ends, mismatch_pct moved by 0.0036 points at most (1.06993 to 1.07355 % at ss and 125 C, elsewhere 2e-5), the code ratios by 0.004 % and icp_up_ua, icp_r2_v, charge_err_pct and the settling times not at all. Run back to back with the old deck, the six runs took 341 CPU-seconds against 374 (tt 64.7 and 54.1 against 67.3 and 50.1 at -40 and 125 C, ss 59.8 and 49.5 against 92.3 and 48.9, ff 58.5 and 55.0 against 78.7 and 37.2). The old deck's cost follows how its gmin ladders fare, 37 to 92 CPU-seconds a run, and the new one's stays near 50 to 65, so it is slower at 125 C at ff and about even at 125 C at tt and ss. A 5 ns print step in the start-from-en transient saved 2 of 49 CPU-seconds at tt and -40 C and moved charge_err_pct by 0.024 points, so it was not kept. Edges of 100 ns in place of 10 ns and levels of 1.5 us in place of 2 us took 10 % and 6 % off the levels' Newton iterations at tt and -40 C, a few CPU-seconds a run, and were left for a later pass.
