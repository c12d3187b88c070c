# quad testbench: a looser step cap moves the spacing

The quad bench caps its step at 1/64 of the 800 MHz period (19.5 ps), and most of its time points sit at that cap. A cap of 1/40 of the period was tried on four samples. Against the CI run of d06f323 it moved the spacing by 0.097 degrees at ff sample 1 and by 0.055 degrees at 800 MHz at ss sample 4, and it changed the band that sample 4 at tt settled on for 600 MHz. The cap stays at 1/64, because the spacing must hold to 0.05 degrees.

The bench saves its time elsewhere. Every sample went through gmin stepping for its operating point, some 1600 Newton iterations of the 9500 in a tt run. The deck now carries a nodeset table, the operating point of tt sample 1 as fractions of vdd, written into the deck by `benches/nodeset_table.sh` from that run's log. Newton then converges in about 50 iterations at tt, ss and ff, and every node lands within 1e-6 V of its old value (compared at tt sample 1, ss sample 4 and ff sample 9). The deck also turns on device bypass. Against the CI run of d46683a (`signoff sim`, schematic, 30 samples) spacing_deg moved by 0.015 degrees at most (ff sample 9), the 800 and 600 MHz spacings by 0.022 at most (tt sample 8), and every band and run count stayed the same. We ran six samples old and new one after the other with the machine fully loaded (load average 8):

| corner, sample | before (CPU-s) | after (CPU-s) |
|---|---|---|
| tt 2 | 25.3 | 15.5 |
| tt 7 | 24.2 | 13.7 |
| ss 1 | 27.5 | 17.0 |
| ss 8 | 20.1 | 13.2 |
| ff 1 | 28.4 | 19.4 |
| ff 9 | 27.9 | 19.8 |

Within a band the spacing moves slowly with vctrl: 0.4 degrees per volt at tt (band 1), 0.1 at ss (band 0) and 0.85 at ff (band 3), measured on sample 1 of each corner. The search's 1.5 % frequency tolerance keeps a hit within about 0.025 V of the exact setting, so it accounts for 0.02 degrees at most. We did not loosen it, because any change in where the windows fall also moves the 800 MHz spacing by up to 0.06 degrees (see the note on the plate settling).
