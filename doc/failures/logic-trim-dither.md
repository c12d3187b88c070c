# Duty trim toggling at balance while locked

Tracking moved the trim one LSB after two agreeing decisions. The duty detector has a single
threshold and far less noise than a trim step, so at balance code k always reads low and k + 1
always high, and the code toggled between them every two decisions (about 1 us). Each toggle moves
an output's falling edge by 0.23 to 0.34 % of duty, about 2 ps at 800 MHz, at a few hundred kHz,
inside the 10 kHz to 25 MHz jitter band and independently on I and Q. A longer agreement rule
would only slow the toggle to once every R decisions, still inside the band for any R that keeps
up with drift.

A tracking move that reverses the last one now waits 50 000 reference cycles (1 ms) from that
move, and a move the same way is taken at once. In the logic bench's duty_steady_tt case (the
logic around the loop model, tt) the duty sits half a step from each of two codes for 2 ms after
ready, and each code moves twice with one reversal. The unit testbench's duty_reversal_waits_1_ms sees the move back exactly
50 000 cycles after the move.

The rule has a cost that the old duty_moving_tt case met. Its I duty starts at a balance, so the
first tracking move goes up about 1 us after ready, and the duty then rises, which needs the code
to fall. With the wait, I held its code for the 1 ms and, in the logic bench around the loop model at tt,
was 1.6 % off 6 us after the move (the case allowed 0.6 %). The case now expects exactly that: an output whose move runs the way of its
last tracking move is followed within 6 us, and one whose move reverses it must keep its code for
the 50 000 cycles and is followed within 6 us after them. No trim logic can follow both within a
few microseconds, because a code at balance and a duty drifting away from it read alike until
the code has been tried, and trying it is the toggle.

The duty bench's walk later showed that the detector keeps its last decision over a band of 0.14
to 0.20 % of duty near its threshold (note on the detector's hysteresis), so at balance a code
can read either way depending on the decision before it. The reversal wait does not rely on a
single threshold and stays as it is; with the band the toggle would come less often, not more.
