# buf bench: detector check took 14 minutes a corner

The detector runs let the average settle from 0 V over 5 us with a 20 ps print step, which ngspice also took as its largest time step, while the buffer instances of the same deck were evaluated at every step.
The tt run took 14 minutes of wall time.
The average now starts at mid-rail through an initial condition, the run is 1.5 us long with a 1 ns step (the edges still get their breakpoints), and the whole bench takes about 3 minutes a corner.
