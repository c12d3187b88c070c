# Ring drive table: tap 0 followed the sine that held the ring at 800 MHz

The ring drive deck holds labon_ring at 800 MHz by driving its last stage through 100 ohm. It drove that stage with a plain sine at 1.25 V and 0.35 V peak at every corner, so stage 0 saw an input that the ring itself never gives. On the compensated ring, tap 0's crossing slope moved with that drive by -2 to +14 % (3.48 against 3.41 V/ns at ss and 125 C, 4.38 against 4.74 V/ns at tt, 5.32 against 6.08 V/ns at ff and -40 C), and its common mode by up to 2 mV.

The deck now drives the last stage with the same fundamental and third harmonic that the fit gives for tap 0, as the ring's own stage would, and repeats the run from that drive until tap 0's peak and slope move less than 0.5 %. That takes two to four repeats. It also holds ib_ring for the first 2 ns, as the drift bench does, against the start-up kick.

At ff the fitted third harmonic comes to 0.115 to 0.145 of the fundamental. Above a ninth the peak of the two tones no longer lies at the quarter period, so a fit that takes the peak as a1 - a3 sets a1 up to 1.6 % low there. The deck and benches/drive_fit.py now solve for the harmonic ratio with the true peak.

The new table moves the buffer's mid-code duty at 125 C down by 0.6 to 0.7 % of duty against the old one, because the compensated ring sits 31 to 55 mV higher in common mode there. At -40 C it moves by under 0.03 %. Code 0 reaches 40.6 to 47.9 % and code 63 54.1 to 59.1 % over the corners and both temperature ends.
