# Detector deck: the first cycles and a near-zero held-out row at ff

With one cycle before its first read, the detector deck's held-out gap came out at 0.22 % at tt and 1.28 % at ss but 21.0 % at ff. Reading every cycle at ff showed why. The charge at -10 ps was -0.229 fC in the first cycle after the operating point and -0.037 fC in the second, so the table's -10 ps row was read before the pump had settled. The deck now runs three cycles at -10 ps before its first read, in the codes' runs too.

That left 11.7 % at ff. The worst held-out row sits at -14.0 ps, 5 ps from the root of the charge at ff (-8.9 ps), where the charge is only -0.39 fC, so 3 % of it is 0.012 fC. Cycles held at the same skew at ff differ from one to the next by up to about 0.05 fC (-0.037, -0.050 and -0.111 fC at -10.2 to -10.5 ps, and -0.064, -0.116 and -0.048 fC at code 0), which the 3 % row cannot absorb at that skew. Its cause is not found. It is not the step control as checked at tt, where the same comparison held to 0.015 fC, but that check was not repeated at ff.

After a vcp step the charge also moved by 0.06 fC from the second cycle to the third at ff (1.2 V), so three cycles now settle each step. The fourth moved by 0.009 fC.

The 11.7 % was also read on the table's own first cycles, which sat right after the operating point. The table's run now reads nothing in its first six cycles (the code runs read their two probes there) and sweeps every skew after them, ±10 and ±13 ps included. By hand through the bench script the held-out gap came out at 0.52, 0.54 and 1.78 % at tt, ss and ff.
