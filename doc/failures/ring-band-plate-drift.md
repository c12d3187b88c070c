# Band bank: the plates behind the off switches drift for hundreds of ns

When a band bit is low, the bottom plate of its capacitor (s0, s1, s2 in labon_ring_bank) sees nothing but the off switch's drain. At the operating point it sits at 0 V while the tap rests at its DC level. Once the ring runs, the taps' mean falls by about 170 mV and the plates follow to about -140 mV at ss and -200 mV at ff. They then creep back through the switch's junction and channel over hundreds of ns. At ss, band 0 at 1.25 V has a period of 1204.6 ps 9 ns after start-up, 1203.1 ps at 55 ns and 1202.1 ps at 127 ns, and its plates are then at -52, -28 and -14 mV and still moving. Every band with a low bit shows it, band 0 most. With the bias lines held through start-up, four periods timed right after release read 0.04 to 0.09 % low at tt, 0.08 to 0.12 % at ss and up to 0.05 % at ff at band 0 against ten periods timed 60 ns later, band 3 up to 0.05 %, and band 7 (every switch on) within 0.021 %.

The level the plates settle to depends on leakage and on the ring's history. A bit low from power-up starts near -140 mV, and one switched off while the ring runs keeps its plate near 0 V on average.

## First attempt, taken out

Every plate was tied to its own tap through a minimum PMOS whose gate is the bit. With the bit low the PMOS conducted and the plate sat at the tap's mean, following the tap's swing, so the channel carries almost no signal current and the start-up step leaves nothing to creep back. With the bit high the PMOS is off (its gate at vdd, its source at the tap) and the switch holds the plate at 0 V as before.

Scratch decks at ss (band 0, 1.25 V, bias lines held for 3 ns, four periods from the third rising crossing against ten periods 60 ns later) compared ways of holding the plate:

| plate held by | band 0 at 1.25 V (MHz) | early against late |
|---|---|---|
| the off switch alone (before) | 830.0 | -0.125 % |
| 200 kohm and a PMOS to vdd | 850.8 | -0.061 % |
| 100 kohm and a PMOS to vdd | 869.8 | -0.024 % |
| 200 kohm to the tap, no PMOS | 820.1 | +0.001 % |
| a PMOS and 200 kohm to the tap | 800.8 | -0.005 % |
| a PMOS and 50 kohm to the tap | 815.5 | -0.002 % |
| a PMOS to the tap (chosen) | 820.7 | -0.001 % |

A plate pulled to vdd still moves with the start-up step and creeps back with the resistor's time constant, and the resistor's loss speeds the band up by 2.5 to 5 %, so the band plan would follow the poly resistor's spread and temperature. Its plate also peaks about 0.3 V above vdd on the switch's drain. A bare resistor to the tap loads the tap whenever its bit is high: the osc bench at ss then read band 7 8 % faster and the step from band 3 to 4 at 15.2 %. The chosen hold costs band 0 about 1.1 % at ss through the PMOS's junction and channel on the plate.

With the hold in place, band 0 at 1.25 V timed early and 60 ns later agrees within 0.004 % at tt, ss and ff (scratch deck as above, 1046.2, 820.1 and 1389.5 MHz), and bands 3 and 7 at ss within 0.008 and 0.003 %. The osc bench gives these figures before and after:

| corner | range_low (MHz) | range_high (MHz) | band_overlap | band_step |
|---|---|---|---|---|
| tt, before | 387.2 | 1059.8 | 74.4 % | 11.60 % |
| tt, after | 384.3 | 1046.1 | 74.0 % | 12.18 % |
| ss, before | 303.6 | 830.1 | 66.0 % | 12.53 % |
| ss, after | 301.6 | 820.2 | 67.4 % | 12.32 % |
| ff, after | 533.4 | 1389.4 | 76.6 % | 11.78 % |

The slower band 0 shows in the drift bench at ss, where band_drift, already a listed miss, went from -1.87 to -3.44 % and ring_drift from 8.63 to 8.78 %. At tt and ff both rows stay met (band_drift 6.38 and 6.80 %, ring_drift 5.82 and 3.36 %).

The hold was taken out again before it landed. The model bench of the CI run on it (ss) found band 0
holding 600 MHz at 0.466 V, inside the control window by 16 mV, where the ring's gain is 43 MHz/V.
At the pump's highest code that point has a loop gain of 0.2 of nominal, 0.48 MHz of bandwidth and
49.0 degrees of margin, so bandwidth_low and phase_margin failed at ss (1.05 MHz and 60.7 degrees
before). At ff the pump code table, generated before the hold, gave N = 14 in band 4 a gain of 1.79
and 4.26 MHz (bandwidth_high).

## Second attempt: the same hold with less capacitance on the plate

With its bit low a held plate follows the tap, so whatever capacitance hangs on the plate loads the
tap in full. Behind the off switch alone the plate followed the tap almost as closely, because the
band capacitors are four to fifteen times the plate's own capacitance, so the hold's 1.25 % came from
what it added. Scratch decks at ss (band 0, 1.25 V, as above) on the first attempt's ring split it
up by taking one part off at a time:

| taken off the held plate | band 0 at 1.25 V (MHz) |
|---|---|
| nothing (first attempt) | 820.1 |
| the hold PMOS's junctions | 827.9 |
| the switch's drain junction | 836.8 |
| the plate's 2.2 fF wire load | 866.9 |

The wire load stays, as the schematic rules ask. Every switch is now drawn as two fingers round one
drain, which halves the drain's area and leaves it almost no sidewall at the same on-resistance, and
the hold PMOS of bits 0 and 1 share their source on the tap. Band 0 then runs at 829.0 MHz with the
folded switches and 830.9 MHz with the shared source as well, against 830.5 MHz for the off switch
alone 60 ns after start-up.

The bands whose bit 2 is high (4 to 7) still came out 0.4 to 0.7 % slower, from XP2's junction and
gate while it is off and from the two held plates of bits 0 and 1. At ff that put band 4's floor
at 648.4 MHz, just under 650 MHz (N = 13), the same case that failed the first attempt at ss.
XC2 is therefore 4.86 um square (50 fF instead of 51 fF), which brings bands 4 to 7 back within
0.1 % of the plan without the hold (652.0 MHz at band 4, ff, against 652.7). The degeneration
resistor also went from 1.25 to 1.31 um for the pump code table (see the note on the table's end
bin), which lowers every band by about 0.1 % at vmid and 0.2 to 0.4 % at 1.25 V and leaves the floors alone.

Early against late on the same scratch deck, before and after (the held rings before the resistor
changed, which touches no plate):

| corner, band, vctrl | off switch alone | with the hold |
|---|---|---|
| ss, 0, 1.25 V | -0.125 % | -0.003 % |
| ss, 0, 0.45 V | -0.072 % | -0.008 % |
| ss, 3, 1.25 V | -0.050 % | -0.005 % |
| ss, 7, 1.25 V | -0.003 % | -0.003 % |
| tt, 0, 1.25 V | -0.084 % | -0.006 % |
| ff, 0, 1.25 V | -0.017 % | -0.018 % |

The held plates sit at the tap's mean (1.21 V at ss, 1.26 V at tt, 1.32 V at ff for band 0) and move
by under 0.3 mV between the two readings. The -0.018 % at ff is as large with the off switch
alone, so it comes from elsewhere in the ring or its bias. With the resistor at 1.31 um the same deck at ss gives
-0.007, -0.007 and -0.003 % for bands 0, 3 and 7 at 1.25 V.

The osc bench on the schematic, before (the ring of 53ba425, without the hold) and after (this ring):

| corner | range_low (MHz) | range_high (MHz) | band_overlap | band_step |
|---|---|---|---|---|
| tt, before | 386.3 | 1058.7 | 74.4 % | 11.60 % |
| tt, after | 386.6 | 1054.9 | 73.7 % | 11.80 % |
| ss, before | 303.1 | 829.6 | 66.1 % | 12.54 % |
| ss, after | 303.4 | 829.0 | 66.3 % | 12.62 % |
| ff, before | 536.2 | 1405.4 | 77.6 % | 11.37 % |
| ff, after | 536.6 | 1397.3 | 77.1 % | 11.42 % |

The drift bench at ss gives band_drift -2.27 % and ring_drift 8.76 %, both listed misses (-2.09 and
8.78 % in the CI run of 53ba425). With the resistor still at 1.25 um the hold gave -1.97 and 8.75 %, so
the 0.3 points that band_drift lost come from the resistor, which lowers band 0 at the top of the
window.

The quad bench at tt meets its row in all ten samples (89.35 to 91.14 degrees). The parameter files
under tests/cases/logic and the pump code table were generated again on this ring (make logic-tables,
make icp-table). The model bench on the schematic then gives:

| corner | bandwidth (MHz) | phase margin | lock time |
|---|---|---|---|
| tt | 1.43 to 3.26 | 57.7 degrees | 7.8 us |
| ss | 1.06 to 1.94 | 60.7 degrees | 10.1 us |
| ff | 1.73 to 3.91 | 57.0 degrees | 8.1 us |

against 1.40 to 3.36, 1.06 to 1.91 and 1.64 to 3.88 MHz and 57.4, 60.8 and 57.1 degrees in the CI
run of 53ba425. At tt the jitter estimate comes to 13.7 ps (15.0 ps in that run, with 12.9 ps from the
ring's own devices against 14.3 ps), still over the 12 ps of its row, and ring_bias_noise to 15.1 dB
(15.9 dB). With these parameter files the logic bench around the model fails one case more than
before (see the note on the band-7 end code at ss).

