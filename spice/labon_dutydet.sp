* labon_dutydet: duty-cycle detector, RC average against vdd/2 and clocked comparator
.subckt labon_dutydet clk in dhi vdd vss

* two-pole average, 3.5 ns then 14 ns: a step of 16 trim codes settles to 0.05 % of duty in
* about 80 ns, and the 800 MHz ripple left at the comparator is about 2 mV peak to peak
Xr1 in m1 vss sky130_fd_pr__res_high_po w=1 l=43 $ 14k
Xc1 m1 vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 0.25 pF
Xr2 m1 avg vss sky130_fd_pr__res_high_po w=1 l=43 $ 14k
Xc2 avg vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, also soaks up kickback

* mid-rail reference, a replica of the average: 28k from each rail gives the 14k of the first
* resistor, so kickback recovers alike on both inputs; resistors of 344 um2 each hold mid-rail
* to about 0.06 % of vdd (one sigma)
Xrh vdd mr vss sky130_fd_pr__res_high_po w=2 l=172 $ 28k
Xrl mr vss vss sky130_fd_pr__res_high_po w=2 l=172 $ 28k
Xcm mr vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
Xrr mr ref vss sky130_fd_pr__res_high_po w=1 l=43 $ 14k
Xcr ref vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* StrongARM latch, evaluates while clk is high
Xmt ts clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch
Xm1 x1 avg ts vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 a side for low offset
Xm2 x2 ref ts vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 a side for low offset
Xm3 op on x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm4 on op x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm5 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm6 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge
Xp2 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NAND SR latch, op low sets q
Xna1 q op vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xna2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xna3 q op na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xna4 na qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xnb1 qb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xnb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xnb3 qb on nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xnb4 nb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output driver
Xno dhi qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpo dhi qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* estimated wire loads
Cw_avg avg vss 4f
Cw_ref ref vss 4f
Cw_m1 m1 vss 3f
Cw_mr mr vss 3f
Cw_ts ts vss 2.5f
Cw_x1 x1 vss 2.5f
Cw_x2 x2 vss 2.5f
Cw_op op vss 3f
Cw_on on vss 3f
Cw_q q vss 2.5f
Cw_qb qb vss 2.5f
Cw_na na vss 2f
Cw_nb nb vss 2f
Cw_dhi dhi vss 4f
.ends labon_dutydet
