# labon_pfd: window flags never set

Both window flags read 0 even with a 2 ns lead. The four-stage delay line for the sampling clock used L = 1 um inverters and delayed ref by 2.4 ns, longer than the 2.2 ns UP pulse. With L = 0.5 um the line gives about 1.0 ns at tt (0.7 ns at ff, 1.3 ns at ss), and the flags read 1 for a 2 ns lead and 0 for 0.3 ns.
