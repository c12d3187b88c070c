# Band bank: the plates behind the off switches drift for hundreds of ns

When a band bit is low, the bottom plate of its capacitor (s0, s1, s2 in labon_ring_bank) sees nothing but the off switch's drain. At the operating point it sits at 0 V while the tap rests at its DC level. Once the ring runs, the taps' mean falls by about 170 mV and the plates follow to about -140 mV at ss and -200 mV at ff. They then creep back through the switch's junction and channel over hundreds of ns. At ss, band 0 at 1.25 V has a period of 1204.6 ps 9 ns after start-up, 1203.1 ps at 55 ns and 1202.1 ps at 127 ns, and its plates are then at -52, -28 and -14 mV and still moving. Every band with a low bit shows it, band 0 most. With the bias lines held through start-up, four periods timed right after release read 0.04 to 0.09 % low at tt, 0.08 to 0.12 % at ss and up to 0.05 % at ff at band 0 against ten periods timed 60 ns later, band 3 up to 0.05 %, and band 7 (every switch on) within 0.021 %.

The level the plates settle to depends on leakage and on the ring's history. A bit low from power-up starts near -140 mV, and one switched off while the ring runs keeps its plate near 0 V on average.

## Tried and taken out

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
and 4.26 MHz (bandwidth_high). The plates stay as they were, held by the off switch alone
(``ring_band_plates`` in signoff/pending), until the band plan is centred on the extracted ring,
where the hold's 1.1 % at band 0 can be designed in from the start.
