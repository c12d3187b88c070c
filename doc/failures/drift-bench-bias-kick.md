# Drift bench: periods timed while the ring's bias was still recovering

The drift bench timed four periods from 5 ns after the swing first reached 0.4 V. Against runs that skip 25 periods and time five, every frequency read low, by 0.15 to 0.46 % at tt, 0.16 to 0.51 % at ss and 0.08 to 0.37 % at ff, most in the fast bands. When the ring starts, its tails drop by some 50 mV, and their overlap capacitance kicks ib_ring about 4 mV low. The node then recovers through the ring's diode over some 30 ns, and band 0 at vctrl 1.25 V still read 0.2 % low 10 ns after start. The earlier check of the run length (periods from 5 ns against periods from 20 ns) missed it because the periods from 20 ns were not settled either.

The bench now holds ib_ring on 100 pF until 1.5 periods after start and then releases it. It skips two periods, times two, and runs a point again, longer, if the period before the timed span differs from it by more than 0.1 %. Every point now reads within 0.08 % of the long runs at every corner, and the long runs with and without the hold agree within 0.013 % at tt. The figures moved to 5.44 % (band_drift) and 5.68 % (ring_drift) at tt, -1.87 and 8.63 % at ss and 6.21 and 3.38 % at ff.
