# labon_outbuf: trim not monotonic at the carries

Once the steering switches became cascodes, every bit still used one minimum switch, so the larger bits ran their switches at up to 16 times the current density of bit 0.
Their source nodes fell low enough to push the sink mirrors out of saturation, and the duty went backwards by 1.7 % from code 15 to code 16.
Each switch now has m equal to its bit weight, so all switches run at the same density and the steps are even.
