# Charge pump bench: every sweep point falls back to gmin stepping

After the first cut (see "Charge pump bench: 14 CPU-minutes a corner") the cp bench still took 116 to 210 CPU-seconds a run, 15 CPU-minutes over its six runs. Three quarters of it went into the eight code sweeps, although they have only 40 points. ngspice continues a DC sweep from the previous point, but here plain Newton iteration failed at every point, so each point started again from nothing with gmin stepping, 300 to 400 Newton iterations of the whole deck. The same happens at the four operating points, the ac analysis and the start of the transient.

We cut labon_bias down in a scratch deck to find the cause. The failure follows the amplifier that forces vdd/2 onto the pump resistor. With its divider replaced by ideal resistors straight to ground the sweep continues from point to point, but a 300 ohm foot, as the switch gives, or the lower resistor 0.04 % larger or smaller brings the failure back, and 1.4 % larger removes it again. So the amplifier's operating point seems to sit on an edge of the device model rather than on a wiring fault, and nothing was changed in labon_bias. Loading the bias outputs that the bench leaves open, a wider gmin, a shunt conductance on every node and looser tolerances did not help.

The bench now skips the plain Newton try (noopiter), because it always fails, and uses the KLU solver, which takes about a third off the time at the same iteration count. Every figure is unchanged to the printed digits. A run now takes 31 to 87 CPU-seconds. The sweeps are still 40 gmin runs, and they would become cheap if labon_bias converged from a nearby point.

The cause turned out to be in ngspice, not in labon_bias. Under the HSPICE compatibility mode that signoff selects for the kit, ngspice's DC transfer-curve code runs the whole operating-point search from initial junction voltages at every sweep point, where it would otherwise start Newton iteration from the point before (read in the ngspice source). So every point starts cold whatever the circuit does, and no option can make a sweep continue. Options that reshape the gmin ladder were tried on one operating point and one ten-point sweep at tt and -40 C, which took 5021 Newton iterations as the bench stood. gminfactor from 1.5 to 5 took 2294 to 3382, gminfactor 100 took 4478, itl2 of 20 and 100 took 3077 and 5239, source stepping alone took 6017 and moved the currents by 4e-6, and plain Newton with itl1 of 400 took 9432. Nodesets from the first operating point on the 14 inner nodes of each labon_bias gave 5395. On every node they brought the first operating point down to 7 iterations but left the sweep at 3655. On the operating points and all four sweeps, gminfactor 2.5, gminfactor 3 and itl2 of 20 gained at one corner and lost at another (7345, 10307 and 6922 iterations against 8165 at ss and 125 C, 8166, 13008 and 16473 against 16251 at ff and -40 C), so none was kept. The sweeps are now levels of one transient (see "Charge pump bench: eight code sweeps, each started over").

