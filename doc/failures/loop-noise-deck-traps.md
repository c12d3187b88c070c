# Loop noise decks: two ngspice traps

The first ring gain deck stopped at 29.75 ns, off its 20 ps step grid, and the fifth run ended in 'timestep too small' on the last step (trouble with node vb0#branch), so its last crossing was lost. Every gain run now stops on a whole nanosecond.

The first edge deck named its spectra `noise1`, `noise3` and `noise5`, as the line noise deck does, but the transient and the two DC sweeps before them moved ngspice's plot numbers, so `setplot noise1` found nothing and the first spectrum was never written. Every noise deck now writes its spectrum from `setplot previous` right after each `noise`, which is the spectral plot whatever the count.

A noise input source without an AC value also stops `noise` outright ("ac input not found"), so each noise deck has its own source with `ac 1` into a noiseless 1 kohm.

A later try held every static stage on each edge's path at its switching point (an internal node forced by its flattened name, each stage on its own copy of its block, and the prescaler's precharged s2b held at mid-rail by a noiseless DC current) in one deck. Its DC sweeps took more than 5 CPU-minutes before the first five switching points were found, without the prescaler copies, so it was dropped. The committed decks count only each block's first switching node, and the prescaler still has no figure.
