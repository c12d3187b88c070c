# Loop model: a band that holds its target at the window's low end has too little gain

At tt the model bench finds band 1 holding 800 MHz (N = 16) at vctrl = 0.47 V, just inside the 0.45 to 1.25 V window. The ring's f(vctrl) is flat there (55 MHz/V against about 390 MHz/V at vmid), so even the pump's highest code (110 uA today) gives 0.39 of the nominal loop gain, 0.86 MHz of bandwidth and 54 degrees. With the logic's present table (code 3 everywhere) it is 0.61 MHz and 47 degrees, and bandwidth_low fails.

The cause is the S-shaped curve that the ring note describes: below about 0.55 V the vctrl device is barely on. Band 1 reaches 800 MHz at all only because adjacent bands overlap by more than the span that the search needs. The search itself would keep band 2 for N = 16 (it counts 33 against band 1's 37), but the specification's bandwidth rows hold for every band that reaches a target inside the window.

The pump codes cannot bring this back (a factor of 2.6 would be needed above code 7). It needs the ring's curve to keep its slope down to 0.45 V, or the slow centering path of the band plan, which holds vctrl at vmid in every band so that Kvco is the vmid slope. The model bench reports the case at every corner until one of these is built.
