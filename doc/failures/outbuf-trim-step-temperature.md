# labon_outbuf: trim step moves with temperature

With single L 4.5 um sinks mirrored from the L 1 um bias diode, the step at tt was 0.39 % at 27 C but 0.50 % at -40 C and 0.34 % at 125 C, so no unit size met 0.4 % at both ends with any reach left.
The ratio of a long device to a short one moves with temperature.
Each trim unit is now three L 1 um devices in series, the same L as the diode and the tail, and the step at tt is 0.34 % at -40 C and 0.29 % at 125 C.
