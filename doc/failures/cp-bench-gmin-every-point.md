# Charge pump bench: every sweep point falls back to gmin stepping

After the first cut (see "Charge pump bench: 14 CPU-minutes a corner") the cp bench still took 116 to 210 CPU-seconds a run, 15 CPU-minutes over its six runs. Three quarters of it went into the eight code sweeps, although they have only 40 points. ngspice continues a DC sweep from the previous point, but here plain Newton iteration failed at every point, so each point started again from nothing with gmin stepping, 300 to 400 Newton iterations of the whole deck. The same happens at the four operating points, the ac analysis and the start of the transient.

We cut labon_bias down in a scratch deck to find the cause. The failure follows the amplifier that forces vdd/2 onto the pump resistor. With its divider replaced by ideal resistors straight to ground the sweep continues from point to point, but a 300 ohm foot, as the switch gives, or the lower resistor 0.04 % larger or smaller brings the failure back, and 1.4 % larger removes it again. So the amplifier's operating point seems to sit on an edge of the device model rather than on a wiring fault, and nothing was changed in labon_bias. Loading the bias outputs that the bench leaves open, a wider gmin, a shunt conductance on every node and looser tolerances did not help.

The bench now skips the plain Newton try (noopiter), because it always fails, and uses the KLU solver, which takes about a third off the time at the same iteration count. Every figure is unchanged to the printed digits. A run now takes 31 to 87 CPU-seconds. The sweeps are still 40 gmin runs, and they would become cheap if labon_bias converged from a nearby point.
