# labon_ring: transient stays on the DC point in some runs

In one or two of the 24 runs of a corner (at ss, code 2 and code 4 at 0.85 V), a plain transient from the operating point never left it. A 10 ps, 1 nA test pulse grows to full swing in about 3 ns there, so the DC point is strongly unstable and the ring itself is fine. What happens is that ngspice lands on the balanced point exactly in double precision, and the updates then fall below one unit in the last place. A 2 % width offset in one input device did not prevent it and was taken out again. The benches now start every run from an operating point with tap 0 held 0.25 V apart by `.ic`, which a real ring gets from its own noise.
