# Quad bench: spacing still moving after a band change

Once every off band plate was held at its tap's mean, the quad bench at tt printed no figure for mismatch sample 5. Its search went from band 1 to band 4 for 600 MHz, and the spacing over the two timed periods still moved by more than the 0.5 degrees the bench allows.

The cause is the plate of a bit that falls. Before the hold, that plate simply stayed near 0 V behind its off switch. It now charges to the tap's mean through the hold PMOS, about 1.4 ns for the bit-2 plate, while the bench settled each new setting for one target period only.

The bench settles 6 ns more whenever the band changes. With the first hold the quadrature row was then met in all ten samples at tt, ss and ff (89.37 to 91.14, 89.54 to 90.90 and 89.20 to 91.34 degrees). That hold was taken out again and the extra settling with it. Both came back with the second hold (see the note on the band plates' drift), whose PMOS is the same size, and the row is met in all ten samples at tt (89.35 to 91.14 degrees). The part counts over tens of reference cycles after each band step, so this settling does not reach the search.

Settling the 6 ns only where a bit falls was tried to save CPU and not kept. With it the spacing moved by up to 0.09 degrees at tt (89.35 to 89.27 in one sample), because a band change also moves the tap's mean, and the held plates of the bits left low follow it through their PMOS as well.

A 4 ns settling after every band change was also tried, and not kept. Timed period by period at tt sample 1 after the step from band 2 to band 1 at 0.895 V, the spacing read 90.12 degrees 1.3 ns after the switch, 90.40 at 2.6 ns, 90.55 at 3.8 ns and 90.60 at 5.1 ns, and from there 90.585 to 90.610 from one period to the next. The frequency was within 0.005 % of its final value by 5 ns. At ss sample 1 after band 2 to band 0, the slowest case we timed, it was still 0.15 % high at 3.8 ns and 0.03 % at 5.1 ns. With 4 ns the window opens one target period later, 5.25 ns after the switch at 800 MHz. Against the CI run of d46683a, with the nodeset table in the same deck (`signoff sim`, schematic, 30 samples), spacing_deg moved by at most 0.020 degrees and every band and run count stayed the same. The 800 MHz spacing moved by 0.036 degrees at tt sample 2, though, and by 0.066 at ff sample 9, whose two timed periods then differed by 0.12 degrees against 0.004 in CI. With device bypass added as well, spacing_deg at ff sample 9 moved by 0.034 degrees. The settling stays at 6 ns, so that each window falls where it fell before.
