# osc testbench and ring sweeps: every run simulated 36 ns

The osc bench took 390 to 506 CPU-seconds a corner in CI, and CI runs it nine times (three corners, and again for each of the two band-bit faults). Each of its 24 runs simulated 36 ns with the step held at its 20 ps maximum, sized for the slowest band at ss, while the five timed periods end between 16 and 32 ns depending on band and corner (20 ns on average at tt). Three of the four taps also carried a whole labon_outbuf with its trim DAC and output stage. The ring sweeps that the loop and model benches share had the same fixed 36 ns.

Each run now pauses on ngspice breakpoints (`stop when`) at start-up, at the end of the 10 ns wait and at every rising crossing after it, and ends at the sixth crossing, so nothing past the last timed edge is simulated. A node that follows tap 0's differential swing gives the breakpoints their signal. The 0.4 V start-up threshold, the 10 ns wait and the five timed periods are unchanged, and the frequencies agree with the 36 ns runs to 3e-5 (one point at ff to 3e-4). A run that never starts goes on to 60 ns and gives no figure, as before. The osc bench also loads every tap with labon_tapload, as the ring sweeps already did, which moves its 24 frequencies by at most 0.06 % (band 1 at 1.25 V at ff).

We also looked at a shorter wait and fewer periods, and did not take them. The frequency still rises 0.1 to 0.2 % over the timed window, and the model's Kvco at the bottom of the control window comes from points only a few MHz apart (band 2 rises 4 MHz from 0.45 to 0.55 V at tt), so an 8 ns wait already moved bw_min_mhz by 4 % at tt and 2.4 % at ff, and a 5 ns wait took bw_max_mhz at ff to 3.996 MHz against its 4 MHz limit.

The old and new benches were run side by side on the same loaded machine (`signoff sim signoff/labon.toml osc`, schematic), so the times below compare with each other but run lower than CI's.

| corner | before (CPU-s) | after (CPU-s) |
|---|---|---|
| tt | 342 | 92 |
| ss | 328 | 107 |
| ff | 421 | 100 |

With the band-bit fault planted, the new bench at tt still fails band_step at 31.7 % and passes band_overlap at 32.6 % (the old bench gives 31.7 and 32.5 %).

Each of the 24 runs also went through gmin stepping for its operating point, 150 to 190 Newton iterations, on top of the `reset` that re-reads the netlist. The deck now carries a nodeset table, the operating point of band 0 at 0.45 V at tt as fractions of vdd, written into the deck by `benches/nodeset_table.sh` from the CI run's log, and saves only tap 0's swing. At tt and ss no run steps any more, while at ff bands 1 to 7 still do (leaving the plate nodes out of the table did not change that). Against the CI run of d46683a (`signoff sim`, schematic) the four figures came out the same at every corner, except overlap_min_pct at ss (66.3296 to 66.3286 %) and band_step_max_pct at ff (11.4152 to 11.4153 %). With the band-bit fault planted, band_step still fails at 31.47, 34.08 and 27.85 % at tt, ss and ff, as in CI. The gain is small:

| corner | Newton iterations before | after |
|---|---|---|
| tt | 52943 | 49514 |
| ss | 62170 | 58993 |
| ff | 45088 | 44336 |

We count iterations here because the same deck's CPU time moved by 10 to 20 % between runs on the shared machine, more than the cut. Device bypass took no time off (42.1 CPU-seconds at tt against 40.8 without it). Setting the band bits and vctrl with `alter` on their sources in place of `alterparam` and `reset` gave the same figures at tt, but each run then took longer than the one before, 80 CPU-seconds in all against 54. Most of the time is left in the transients themselves, 6 to 17 ns of ring at a 20 ps ceiling a run, which the figures need as they are.
