# Divider: the first fb period after div_rst is short, so the loop closes 4 to 5 ns off

The model's cold-start runs close the loop with fb 3.7 to 5.2 ns ahead of ref at tt (and 2.6 to 5.0 ns at ss), against less than 1 ns wanted at close. The divider deck of the model bench shows why. With div_rst released while ck runs, the first fb edge comes 10.1, 10.0, 10.8, 11.6 and 13.5 ck periods after the release for N = 12 to 16, instead of N. The prescaler is not reset by div_rst and keeps running, so the counters start from wherever its cycle stands, and the first period is 1.5 to 3.5 VCO periods short. The logic releases div_rst on a ref edge and hold one cycle later, so that early fb edge sets the phase error that the loop starts from.

The loop still locks in the model (the lock flag comes 1 to 2 us after close), so the lock time row is met, but acquire starts from a larger error than the sequence plans for. The fix belongs to the divider: let div_rst also hold the prescaler in a known state, so the first fb edge comes N periods after release. Until then the model takes the measured first period from its own divider deck at every corner.
