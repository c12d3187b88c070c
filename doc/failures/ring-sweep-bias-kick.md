# Ring sweeps: periods timed while the bias lines recovered from start-up

The shared ring sweep and the osc bench timed five periods from 10 ns after the swing first reached 0.4 V. Against runs that time ten periods from 60 ns after start-up, they read low at every band checked (0, 3 and 7 at 0.45, 0.85 and 1.25 V), by 0.06 to 0.19 % at tt, 0.06 to 0.23 % at ss and 0.04 to 0.13 % at ff. The drift bench had found the kick on ib_ring. The first swings also pull the four tap-load bias lines (ib_bufi, ib_bufq, ib_div, ib_tap) down by up to 1.5 mV through the large tail devices of labon_tapload, and they take some 30 ns to come back. With ib_ring alone held, band 7 at ff still read about 0.2 % slow in its first period and took six periods to settle.

Both decks now hold ib_ring and the four tap-load bias lines on 100 pF each at their operating point, let them go at the first rising crossing after the swing reaches 0.4 V, and time the four periods from the next crossing. Band 7 then reads within 0.021 % of the long runs at tt, ss and ff, and band 3 within 0.049 %. The long runs with ib_ring alone held and with all five held agree within 0.005 %. Band 0 still reads up to 0.12 % low (ss, 1.25 V) for a reason the hold cannot reach (see the note on the band bank's switch plates).

Timing the four periods from the release crossing itself, without the skipped period, was tried to save one period of the six or seven a point runs. Every point then read low: by 14 to 70 ppm at tt and by 26 to 218 ppm at ff, most at the low end of the control range. At ff that tilted band 2's curve enough to move bw_min_mhz by 0.67 % (1.72784 to 1.7395 MHz, N = 16, where its gain went from 259.9 to 261.7 MHz/V), so the skipped period stays.
