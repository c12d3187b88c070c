# labon_ring: frequency followed the beta multiplier over temperature

With the band frozen, the ring missed a target by 15.4 % of the target at tt. Its tail mirrored the beta multiplier, whose current goes as 1/(mu R^2) and rose 45 % from -40 to 125 C inside one corner (16.7 to 24.2 uA at tt). The ring's frequency goes about as the square root of its tail current, and at a fixed 20 uA it moved only 4.5 % over the same range (659 to 689 MHz, band 4, vmid, tt). We now mix 8 uA from the beta multiplier with 12 uA from a threshold-referenced source (an NMOS Vgs across res_high_po), which falls with temperature. The sum moves 3 % or less over temperature at each corner (19.9 to 20.2 uA at tt, 17.7 to 18.2 uA at ss). A 1 : 3 mix overshot, and the ring then ran 6.5 % slower hot than cold.

The compensation costs coverage. The old current rose at ss, which is hot, and fell at ff, which is cold, so it hid part of the process spread. The compensated current is 17.7 uA at ss and 23.5 uA at ff, and band 7 at ff came out at 637 MHz. The fixed tail part went from 14 to 12 times ib, which put band 7 at 555 MHz at ff.
