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
