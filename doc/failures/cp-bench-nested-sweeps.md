# Charge pump bench: eight code sweeps, each started over

Most of the cp bench's time goes into the code sweeps. Run as sign-off runs it, with the kit's HSPICE compatibility mode, every point of every sweep falls back to gmin stepping, about 1.5 CPU-seconds a point, and each of the eight sweeps of five points also paid its own start.

The deck now sweeps c0 as a second source inside vclamp, so that four sweeps of ten points cover the eight codes. The vmid current is taken from the two sweep points around vmid by the same straight-line interpolation that meas uses. Every figure at tt, ss and ff at both temperature ends is unchanged to the printed digits against the CI run of d06f323, except three currents that move in the sixth digit. Run side by side with the old deck at tt and -40 C, a run took 69 CPU-seconds against 74.

A transient that steps the code and vclamp through the 40 points in place of the sweeps was tried and not taken. After 100 ns a step the currents were still up to 0.3 % from their DC values.
