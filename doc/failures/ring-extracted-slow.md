# Extracted ring runs at 0.56 of its schematic

The first drawing of labon_ring was extracted (capacitance only) and run alone with ib at 20 uA from vdd, band 0, vctrl at 1.25 V, bias_fast low and no tap loads. The deck was a scratch copy kept outside the project and run through `signoff sim` on the extracted netlist, against a copy of the schematic without its wire loads so that the layout matched. It gave 662.6, 544.4 and 842.3 MHz at tt, ss and ff, where the schematic with its wire loads gives 1189.9, 963.6 and 1517.1 MHz in the same deck. The ring alone is then short of 800 MHz at tt and ss before any buffer loads it.

The cause is the wiring on the taps. Extraction puts 57 fF on each op tap and 61 fF on each on tap, the same on all four stages within 0.5 fF, against 8 fF in the schematic. Extracted alone, the stage carries 25 fF on outp and 29 fF on outn (output trunks on both sides of the device column, the met2 tie across the top, and met1 rows of the 16 um loads) and the band bank 10 fF on its output. The tap leads out past the rings add only 3.4 fF.

There is no fix yet. The stage's wiring is the first place to cut: mirrored halves with short output trunks on one side, and the load gates reached from the same side as their drains. The band plan then has to be re-centred on the extracted ring.
