# Loop noise decks: two ngspice traps

The first ring gain deck stopped at 29.75 ns, off its 20 ps step grid, and the fifth run ended in 'timestep too small' on the last step (trouble with node vb0#branch), so its last crossing was lost. Every gain run now stops on a whole nanosecond.

The first edge deck named its spectra `noise1`, `noise3` and `noise5`, as the line noise deck does, but the transient and the two DC sweeps before them moved ngspice's plot numbers, so `setplot noise1` found nothing and the first spectrum was never written. Every noise deck now writes its spectrum from `setplot previous` right after each `noise`, which is the spectral plot whatever the count.

A noise input source without an AC value also stops `noise` outright ("ac input not found"), so each noise deck has its own source with `ac 1` into a noiseless 1 kohm.
