# Detector, reference buffer and divider benches: steps fixed by hand

The pfd bench took 109 to 180 CPU-seconds a run and the div bench 251 to 301, together 28 CPU-minutes a CI pass. The pfd and refbuf decks capped the step at 10 ps over their whole run, although the eight detectors sit still for most of the 44 ns between edges. The div deck simulated three fb periods for each ratio and kept the 1.3 GHz prescaler in all ten transients, where it runs in the first one only. Under load it can also reach its time-out: one of our reference runs, on a machine with four to five times as many jobs as cores, stopped at 30 minutes of wall time.

The pfd and refbuf decks now leave the step to the truncation error, held tight with trtol=1, and cap it at 100 ps and 20 ps. We checked this at tt and -40 C against a pfd run at half the old step (2.5 ps, capped at 5 ps), where the net charge figures, which are small differences of large UP and DN integrals, came as close to the fine run as the old deck did, within about 2 ps. Against the old deck the reset overlap moved by less than 0.6 ps at every corner and temperature end, and the net charge figures by up to 3.7 ps. The reference buffer's duty moved by less than 0.01 % and its delay by 1 ps. KLU and device bypass take another 45 % off the pfd deck. A pfd run now takes 28 to 36 CPU-seconds and a refbuf run 20.

The div deck reads each ratio over two fb periods after the first, which still catches a counter that alternates between two lengths, and turns on device bypass, so that devices whose voltages stand still are not evaluated again. After its own run the 1.3 GHz prescaler now loses its supply, and its clock stretches to a period of seconds, because a pulse source with no swing still forced a time step at each of its edges in every later run. The step stays at 20 ps, because looser steps saved a fifth of the time at most and moved the first-edge figures by up to 0.01 ck periods. The ratios move by 3e-4 and the first-edge figures by 1e-3 ck periods at most.
