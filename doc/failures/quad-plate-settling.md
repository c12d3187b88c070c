# Quad bench: spacing still moving after a band change

Once every off band plate was held at its tap's mean, the quad bench at tt printed no figure for mismatch sample 5. Its search went from band 1 to band 4 for 600 MHz, and the spacing over the two timed periods still moved by more than the 0.5 degrees the bench allows.

The cause is the plate of a bit that falls. Before the hold, that plate simply stayed near 0 V behind its off switch. It now charges to the tap's mean through the hold PMOS, about 1.4 ns for the bit-2 plate, while the bench settled each new setting for one target period only.

The bench settles 6 ns more whenever the band changes. With the first hold the quadrature row was then met in all ten samples at tt, ss and ff (89.37 to 91.14, 89.54 to 90.90 and 89.20 to 91.34 degrees). That hold was taken out again and the extra settling with it. Both came back with the second hold (see the note on the band plates' drift), whose PMOS is the same size, and the row is met in all ten samples at tt (89.35 to 91.14 degrees). The part counts over tens of reference cycles after each band step, so this settling does not reach the search.

Settling the 6 ns only where a bit falls was tried to save CPU and not kept. With it the spacing moved by up to 0.09 degrees at tt (89.35 to 89.27 in one sample), because a band change also moves the tap's mean, and the held plates of the bits left low follow it through their PMOS as well.
