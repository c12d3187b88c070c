# First cycle after reset one clock short for A = 1

With A = 1 the first fb after release came one clock period earlier than for the other values of A. During reset fb is held low, so mc was low and the prescaler period in progress at release was not swallowed. The term that raises mc in the first period of a cycle now uses load (fb or rst) instead of fb, so reset looks like period 0.
