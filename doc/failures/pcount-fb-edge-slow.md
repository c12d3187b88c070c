# pcount: fb reached the detector with a slower edge than ref

In the loop, ref comes to labon_pfd from labon_refbuf's output inverter (2.52 um PMOS) with a rising edge of about 100 ps (20 to 80 %) at tt, while fb came from labon_pcount's output NOR, whose rise goes through two 2.5 um PMOS in series. That rise was 159 ps at tt and 209 ps at ss and -40 C. The detector's DN flip-flop then switched later than its UP flip-flop for the same mid-rail crossing, and the loop settled with fb off by the difference. The scratch decks of labon_pfd into labon_cp made when the loop gain was traced put this edge's share at about +1.06 fC a cycle at tt, some 20 ps of static phase (schematic). We did not rerun the charge after the fix.

The fix moves the reset gate one stage back. fbrb is now a NAND of fbr and rstb (0.84 um devices, with the two NMOS in series and fbr at the output end), and fb is a plain inverter of 1.9 um PMOS and 0.95 um NMOS. rstb still forces fb low without a clock. The inverter has the same form as labon_refbuf's output stage, so the two edges track over process and temperature. It is smaller than ref's driver because fb carries less load, labon_scount's fb input where ref has the clock inputs of the two duty detectors. In a copy of the tt run below with the inverter's widths swept at 2:1, a 1.68 um PMOS gave a 110 ps rise and 2.1 um gave 91 ps, so 1.9 um was taken.

The edges were measured on the schematic in a scratch deck that is not part of any bench. ref was driven as in the loop bench (pulse source, 50 ohm, 2 pF) through labon_refbuf into labon_pfd and two labon_dutydet clock inputs. fb came from labon_pcount at M = 4, clocked by a 200 MHz pout through two kit inverters, with labon_scount on the same pout and fb (a0 and a1 low). labon_pfd drove labon_cp at code 3 on a labon_bias of its own, with vcp held at 0.9 V. The reference was delayed so that fb and ref cross within 60 ps of each other, as in lock. Each edge is the third of its kind in the run. The runs were `signoff sim` of that deck at each corner and temperature end, once on the old stage and once on the new one. The deck is a scratch file and is not committed.

| corner | temp | ref rise | fb rise before | fb rise after | ref fall | fb fall before | fb fall after |
|---|---|---|---|---|---|---|---|
| tt | 27 C | 97.7 ps | 159.4 ps | 99.1 ps | 69.7 ps | 78.3 ps | 69.8 ps |
| tt | -40 C | 98.3 ps | 164.0 ps | 100.3 ps | 63.5 ps | 71.1 ps | 63.8 ps |
| tt | 125 C | 99.0 ps | 156.1 ps | 99.8 ps | 79.6 ps | 89.6 ps | 79.1 ps |
| ss | 125 C | 116.6 ps | 186.5 ps | 117.3 ps | 95.5 ps | 110.2 ps | 96.9 ps |
| ss | -40 C | 121.6 ps | 208.7 ps | 124.6 ps | 75.7 ps | 86.9 ps | 77.7 ps |
| ff | -40 C | 86.7 ps | 137.5 ps | 88.3 ps | 55.2 ps | 59.9 ps | 54.2 ps |
| ff | 125 C | 90.0 ps | 136.7 ps | 90.0 ps | 67.2 ps | 73.7 ps | 65.3 ps |

fb's rise now lies within 3.0 ps of ref's and its fall within 2.0 ps at every point. ref did not change. The counter's supply current at 50 MHz fb fell by 0.01 to 0.05 uA at every point (13.44 to 13.43 uA at tt), as the new stage has less total width than the NOR had (6.2 um against 7.9 um).

The div bench still meets all of its rows at tt, ss and ff on the schematic. The ratios moved by at most 2e-4 and the first-edge figures by at most 0.001 ck periods. The steady clock-to-fb delay at N = 16 fell from 666 to 617 ps at tt, from 865 to 804 ps at ss and from 528 to 487 ps at ff, which moves the model's divider delay by the same amount.

The PFD testbench, once it drove both inputs from the loop's own blocks, showed the same gap on the old stage before the fix: fb rose in 164.1 and 156.3 ps at tt and -40 and 125 C against 99.6 and 100.6 ps for ref, and the pump took +1.80 and +1.21 fC a locked cycle.
