* labon_pcount: TSPC program counter, M = 3 + m4
.subckt labon_pcount pout m4 rst fb vdd vss

* count p1 p2 steps 00 10 11 01 (11 skipped while m4 is low)
* Each flip-flop returns the complement of what its first stage pulls down.
* fb is registered from state 01, so it is high for the pout period after 00 is
* entered. Reset holds the count in 00 with fb low, so the first fb after release
* comes on the Mth pout edge, one whole cycle later.

* m4 inverted
Xm4p m4b m4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
Xm4n m4b m4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p1 <= not(rst or p2 or (p1 and m4b))
Xa1p1 na1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four in series, still fast against a 5 ns pout cycle
Xa1p2 na2 p2 na1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xa1p3 na3 p1 na2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xa1p4 na3 m4b na2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xa1p5 xa pout na3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xa1n1 xa rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pout is at most 325 MHz
Xa1n2 xa p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa1n3 xa p1 na4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, minimum
Xa1n4 na4 m4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa2p1 ya pout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
Xa2n1 ya xa na5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate
Xa2n2 na5 pout vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa3p1 p1 ya vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates
Xa3n1 p1 pout na6 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
Xa3n2 na6 ya vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* rst inverted
Xrsp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xrsn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p2b <= not(p1 and rstb), so one pout edge in reset clears both bits
Xb1p1 nb1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum 2:1
Xb1p2 nb1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb1p3 xb pout nb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb1n1 xb p1 nb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, minimum
Xb1n2 nb4 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2p1 yb pout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
Xb2n1 yb xb nb2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate
Xb2n2 nb2 pout vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb3p1 p2b yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two gates
Xb3n1 p2b pout nb3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
Xb3n2 nb3 yb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* p2 for the first flip-flop
Xp2p p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum 2:1
Xp2n p2 p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fbr <= not(rst or p1 or p2b), high after state 01
Xc1p1 nc1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four in series
Xc1p2 nc2 p1 nc1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc1p3 nc3 p2b nc2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc1p4 xc pout nc3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xc1n1 xc rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xc1n2 xc p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1n3 xc p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2p1 yc pout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
Xc2n1 yc xc nc4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ evaluate
Xc2n2 nc4 pout vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xc3p1 fbr yc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the fb buffer
Xc3n1 fbr pout nc5 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
Xc3n2 nc5 yc vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* fb driver, rstb forces it low without a clock
* Reset is gated in the stage before the output, so that fb comes from one inverter whose
* edges match those of ref from labon_refbuf at the detector; a slower fb edge shows up as
* static phase.
Xo1p1 fbrb fbr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xo1p2 fbrb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo1n1 fbrb fbr no1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, fbr at the output end
Xo1n2 no1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo2p fb fbrb vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ pfd, logic, scount, about 25 fF; rise matched to ref's
Xo2n fb fbrb vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ 2:1, fall matched to ref's

* wire load estimates
Cw_m4b m4b vss 2.5f
Cw_rstb rstb vss 2.5f
Cw_xa xa vss 2.5f
Cw_ya ya vss 2.5f
Cw_p1 p1 vss 3.5f
Cw_na1 na1 vss 2f
Cw_na2 na2 vss 2f
Cw_na3 na3 vss 2f
Cw_na4 na4 vss 2f
Cw_na5 na5 vss 2f
Cw_na6 na6 vss 2f
Cw_xb xb vss 2.5f
Cw_yb yb vss 2.5f
Cw_p2b p2b vss 3f
Cw_nb1 nb1 vss 2f
Cw_nb2 nb2 vss 2f
Cw_nb3 nb3 vss 2f
Cw_nb4 nb4 vss 2f
Cw_p2 p2 vss 3f
Cw_xc xc vss 2.5f
Cw_yc yc vss 2.5f
Cw_fbr fbr vss 2.5f
Cw_nc1 nc1 vss 2f
Cw_nc2 nc2 vss 2f
Cw_nc3 nc3 vss 2f
Cw_nc4 nc4 vss 2f
Cw_nc5 nc5 vss 2f
Cw_fbrb fbrb vss 2.5f
Cw_no1 no1 vss 2f
Cw_fb fb vss 12f
.ends labon_pcount
