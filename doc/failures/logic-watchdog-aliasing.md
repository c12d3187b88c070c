# Reference watchdog tripped on a slow fb

In the unit testbench every search whose bands ran fb below 25 MHz (for example band 4 at a count
of 18) stayed in the start wait: the watchdog set lost again and again while the reference ran.
The ref domain toggled one bit every cycle, a 25 MHz square wave, and fb sampled it below twice
that rate, so the samples aliased and stood still for 4 fb edges at a time. The ref domain now
counts its cycles in a 3-bit Gray code, which fb reads as moving down to 6.25 MHz.
