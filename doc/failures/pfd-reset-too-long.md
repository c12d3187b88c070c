# labon_pfd: reset overlap too long and too corner-dependent

The first cut reset the flops through a NOR, two inverters and a res_high_po with a MIM load, and gave a 463 ps overlap of UP and DN at tt, still 354 ps with a plain inverter pair once the wire loads were added. The driver's resistance dominated the RC, and the resistor and capacitor corners add to the transistor corner (ratio about 2.1 from ss to ff), so the RC could not hold 150 to 300 ps. The NOR now drives the reset node directly and its pull-up width trims the loop to about 210 ps at tt, with a spread of about 1.6 from ss to ff.
