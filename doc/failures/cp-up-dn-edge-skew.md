# Charge pump: UP and DN edges skewed by the switch drivers

With a 200 ps UP and DN pulse pair every 20 ns, as in lock, DN delivered 2.7 fC more than UP at tt, which the loop would turn into about 38 ps of static phase error. The UP vcp switch is turned on by a NAND2 pull-down stack of 1 um devices and the DN switch by a NOR2 pull-up stack of 2 um devices, so UP came on later. Widening the NAND2 pull-down stacks to 2 um brought the net charge to -0.13 fC at tt, +0.91 fC at ss and -0.33 fC at ff.
