# quad testbench: a looser step cap moves the spacing

The quad bench caps its step at 1/64 of the 800 MHz period (19.5 ps), and most of its time points sit at that cap. A cap of 1/40 of the period was tried on four samples. Against the CI run of d06f323 it moved the spacing by 0.097 degrees at ff sample 1 and by 0.055 degrees at 800 MHz at ss sample 4, and it changed the band that sample 4 at tt settled on for 600 MHz. The cap stays at 1/64, because the spacing must hold to 0.05 degrees.
