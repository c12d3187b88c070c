# Loop testbench: the settling run's fb edge faster than the divider's

The settling run made fb from a tanh source behind 200 ohm, with an edge of about 58 ps (20 to 80 %), where labon_pcount gives about 160 ps at tt. The detector's zero-charge skew depends on that edge, so the run's static phase and its agreement with the model carried an offset that the transistor loop does not have. fb now comes from labon_pcount and labon_scount themselves, clocked by a behavioural pout made from the ring's phase. pout rises once in reset, as labon_presc45 does, because a pout held low through reset left labon_pcount's dynamic nodes as the operating point had them, and fb rose 0.15 ns after release instead of 14 cycles later.

The counters add about 0.33 ns to fb at tt, and labon_refbuf about 0.45 ns to ref, so the run now measures both first edges in a short deck with the ring held at the preset and places the reference from them. The step at the detector is then 3.32 ns (3.316 ns in the run below), where the old placement gave 3.75 ns.

A tanh gain of 100 on pout, as the old fb source had, let the 50 ps step grid move fb's delay behind the counters in a sawtooth of about 23 ps over ten cycles; a gain of 25 holds it within 4 ps.

Scratch runs of the settling deck alone at tt (schematic, the same model files for both):

| figure | old fb source | labon_pcount |
|---|---|---|
| fb lead at the first edge | 3753.8 ps | 3316.0 ps |
| locked cycles | 45 | 66 |
| phase error at the last edge | +69.3 ps | +8.1 ps |
| static phase | not printed, tail still moving | not printed, tail still moving |
| step mismatch | 0.91 % | 1.96 % |
| spur | -59.7 dBc | -60.9 dBc |
| ref edge at the detector | not measured | 105.0 ps |
| fb edge at the detector | not measured | 161.3 ps |
