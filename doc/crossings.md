# Block benches at the corner crossings

The sign-off corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high)
and ff (1.89 V, -40 C, resistors and capacitors low). A part can also run slow and cold, fast
and hot at the low supply, or with its passives at the other end from its transistors. We ran
each block's shortest bench once at these four crossings, outside CI, on the schematics with
their estimated wire loads. No block was changed for these runs.

| crossing | transistors | supply | temperature | passives |
|---|---|---|---|---|
| slow, cold | ss | 1.71 V | -40 C | high |
| fast, hot, low supply | ff | 1.71 V | 125 C | low |
| slow, passives low | ss | 1.71 V | 125 C | low |
| fast, passives high | ff | 1.89 V | -40 C | high |

## Commands

The first two crossings are the ss and ff corners moved with `--at`:

```
signoff sim signoff/labon.toml BENCH --corner ss --at temp=-40 -j 1 --out build/cross/ss_cold/BENCH
signoff sim signoff/labon.toml BENCH --corner ff --at temp=125 --at vdd=1.71 -j 1 --out build/cross/ff_hot_low/BENCH
```

`--at` sets only the supply, the temperature and deck parameters, so it cannot move the passive
corner. The passives crossings use `tests/cases/crossings.toml`, which includes the sign-off
configuration unchanged and adds two corners (ss_passives_low and ff_passives_high). signoff
loads the kit's resistor and capacitor corner for them in place of the transistor corner's own,
as it does for ss and ff. CI does not run this configuration.

```
signoff sim tests/cases/crossings.toml BENCH --corner ss_passives_low --at temp=125 -j 1 --out build/cross/ss_rclow/BENCH
signoff sim tests/cases/crossings.toml BENCH --corner ff_passives_high --at temp=-40 -j 1 --out build/cross/ff_rchigh/BENCH
```

The `--at temp` given with the passives crossings holds each at its corner's own temperature,
so that the rows that carry both temperature ends run once. Every run is one ngspice thread
with signoff's fixed seeds. Note that the rows of the bias, cp, pfd, buf and det benches carry
both temperature ends at every corner, so for them the slow and cold crossing is a point that CI
already runs at ss. It is new for the refbuf, div and osc benches.

These runs were made before labon_presc45 gained its reset input. The div bench's figures below
are from the prescaler without it, and the div bench has not been run at the crossings since.

## Results

Every figure is from the schematic, printed by the command above for its bench and crossing.
Misses are in bold.

| block | bench | row | limit | ss, -40 C | ff, 125 C, 1.71 V | ss, passives low | ff, passives high |
|---|---|---|---|---|---|---|---|
| labon_bias | bias | bias_ring_current | 15 to 26 uA | 18.04 | 23.02 | 24.88 | 16.94 |
| | | bias_settling | at most 500 ns | 388.3 | 366.8 | 366.4 | 372.2 |
| | | bias_ring_settling | at most 1066 ns | 297.6 | 323.6 | 319.1 | 302.8 |
| | | bias_div_settling | at most 1066 ns | 374.9 | 366.7 | 366.1 | 372.0 |
| labon_cp | cp | pump_mismatch | at most 3 % | 1.08 | 1.79 | 1.52 | 1.24 |
| | | pump_current | 27 to 47 uA | 30.22 | 37.36 | 38.00 | 33.72 |
| | | pump_code_low | 0.52 to 0.58 | 0.550 | 0.551 | 0.550 | 0.550 |
| | | pump_code_high | 1.52 to 1.68 | 1.599 | 1.598 | 1.599 | 1.599 |
| | | pump_icp_r2 | 0.2757 to 0.3369 V | 0.2832 | 0.2916 | 0.2902 | 0.3229 |
| | | pump_charge | -10 to 10 % | 0.81 | -1.46 | -0.70 | 1.04 |
| | | pump_settle_tie | at most 1066 ns | 384.9 | 220.3 | 284.7 | 197.7 |
| | | pump_settle_up7 | at most 4130 ns | 381.4 | 249.2 | 325.1 | 182.1 |
| labon_pfd | pfd | pfd_reset | 150 to 300 ps | 286.5 | 189.3 | 247.9 | 156.4 |
| | | pfd_window_lead | at least 1 | 1 | 1 | 1 | 1 |
| | | pfd_window_quiet | at most 0 | 0 | 0 | 0 | 0 |
| labon_refbuf | refbuf | refbuf_duty | 45 to 55 % | 48.34 | 47.24 | 47.48 | 48.34 |
| labon_presc45, labon_pcount, labon_scount | div | divide_12 | 11.99 to 12.01 | 12.0000 | 12.0000 | 12.0000 | 12.0001 |
| | | divide_13 | 12.99 to 13.01 | 13.0002 | 13.0004 | 13.0004 | 13.0003 |
| | | divide_14 | 13.99 to 14.01 | 13.9996 | 13.9996 | 13.9995 | 14.0001 |
| | | divide_15 | 14.99 to 15.01 | 15.0001 | 15.0001 | 14.9999 | 14.9998 |
| | | divide_16 | 15.99 to 16.01 | 16.0000 | 16.0000 | 16.0000 | 16.0000 |
| | | prescaler_fast | at least 1 | 1 | 1 | 1 | 1 |
| labon_ring | osc | range_low | at most 600 MHz | 267.0 | 553.4 | 446.0 | 359.7 |
| | | range_high | at least 800 MHz | **784.0** | 1229.5 | 940.1 | 1221.6 |
| | | band_overlap | at least 10 % | 54.8 | 73.6 | 62.2 | 75.4 |
| labon_outbuf, labon_tapload | buf | trim_range_low | at most 42 % | **47.93** | **42.11** | **42.82** | **42.86** |
| | | trim_range_high | at least 58 % | 59.06 | **55.44** | **57.35** | **55.61** |
| | | trim_step | at most 0.4 % | 0.303 | 0.260 | 0.305 | 0.242 |
| | | tap_load_match | 0.95 to 1.05 | 1.002 | 1.003 | 1.002 | 1.006 |
| labon_dutydet | det | detector_error (3 sigma, 10 samples) | -0.8 to 0.8 % | -0.41 | -0.50 | -0.47 | -0.48 |
| | | detector_decision | at most 140 ns | 81.5 | 61.0 | 61.4 | 100.6 |
| labon_ring | drift | band_drift | at least 0 % | not run | not run | **-1.37** | 8.51 |
| | | ring_drift | at most 6 % | not run | not run | **7.54** | 5.00 |

The configuration states detector_error at tt alone. `--corner` replaces a row's corners, so
the det runs also drew their 10 mismatch samples at each crossing, and the table gives the
3 sigma figure that signoff printed.

Some rows hold with little room. The reset overlap is 286.5 ps at ss and -40 C against 300 ps,
and 156.4 ps at ff with passives high against 150 ps. The ring's reference current is 24.9 uA at
ss with passives low against 26 uA, and Icp R2 is 0.323 V at ff with passives high against
0.337 V. The ring's reference current is set across res_high_po, in the beta multiplier and in
its branch that falls with temperature, so low resistors raise it.

## Misses

**Ring range at ss and -40 C.** Band 0 reaches 675.5 MHz at vmid (0.85 V) and 784.0 MHz at the
top of the control window (1.25 V), so 800 MHz is out of reach when the part runs slow and cold.
The results table of the sign-off run (`signoff run signoff/labon.toml`) gives 829.5 MHz for the
ss corner itself, at 125 C. The likely cause is the one behind the band drift miss at ss. With
the output buffers' larger input stage every band is slower, and at ss, -40 C and 1.71 V the
ring's tail has little headroom left at the top of the window, so band 0 rises only 16 % from
vmid to 1.25 V. A repair needs more reach in band 0 at ss (the band plan aims at 1.0 GHz there on
the schematic) or the ring's centering path. That is not a small change, so it was not made
here. Note that an extracted ring runs slower than its bare schematic, so the shortfall at this
crossing will grow once the ring is drawn. Because range_high holds at the three sign-off
corners, CI does not show this miss, and it must be carried as an open item of its own until
the ring reaches 800 MHz at this crossing.

**Trim range at every crossing.** Code 0 and code 63 of the output buffer's trim miss their 42 %
and 58 % at every crossing except code 63 at ss and -40 C. These rows already miss at the
sign-off corners and stand among the open items, with three recorded attempts. The crossing
figures lie inside the spread recorded there (41.5 to 47.9 % for code 0, 54.5 to 59.1 % for
code 63), so the crossings add no new case. The figure at ss and -40 C is the same point as the
-40 C end that CI runs at ss. The rows have since been set to 38 % and 62 %, four times the
untrimmed sigma's 2 % limit plus the mid-code shift, and the buffer's drive table was measured
again on the present ring; these crossing runs predate both.

**Band drift and ring drift at ss with passives low.** The drift bench misses both rows
(-1.37 % against at least 0 %, 7.54 % against at most 6 %). Both rows already miss at ss with
passives high (-2.28 % and 8.66 %) and stand among the open items. Low passives make the ring
faster, so the crossing is less severe than the corner. At ff with passives high both rows hold
(8.51 % and 5.00 %).

## Benches not run

| bench | reason |
|---|---|
| loop | the whole transistor loop, 35 minutes or more a corner (time-out 100 minutes) |
| model | block decks and the loop model over every N and band, time-out 40 minutes a corner |
| duty | a trim search over 10 mismatch samples, about a CPU-minute each |
| quad | the ring with its four tap loads over 10 mismatch samples, band and vctrl searched in the deck |
| drift at ss, -40 C and at ff, 125 C, 1.71 V | the bench steps temperature and supply itself over -40 and 125 C and 1.71 and 1.89 V inside the corner's process and passives, so these two crossings would repeat CI's ss and ff runs |
| logic | the logic bench runs the model once and no transistor corner bears on it |

The loop, model, duty and quad benches were left out because of their length. Their rows have
not been run at any crossing.

## Run times

CPU-minutes of each `signoff sim` command (user and system time of signoff and its ngspice run),
taken on a machine that was busy with a CI run at the same time.

| bench | ss, -40 C | ff, 125 C, 1.71 V | ss, passives low | ff, passives high |
|---|---|---|---|---|
| bias | 4.2 | 5.2 | 4.4 | 12.1 |
| cp | 2.3 | 2.4 | 2.0 | 4.0 |
| pfd | 2.9 | 2.6 | 2.6 | 2.3 |
| refbuf | 0.8 | 0.8 | 0.8 | 0.5 |
| div | 2.6 | 2.4 | 2.6 | 2.4 |
| osc | 7.4 | 8.6 | 7.5 | 8.8 |
| buf | 1.6 | 1.5 | 1.4 | 1.5 |
| det | 2.3 | 2.5 | 2.5 | 2.4 |
| drift | | | 16.4 | 14.6 |
