* labon_presc45: TSPC 4/5 dual-modulus prescaler
.subckt labon_presc45 ck mc rst pout vdd vss

* state s1 s2 s3 steps 100 110 011 001, with 000 added while mc is high
* Every flip-flop below returns the complement of the function its first stage
* pulls down, so its output is the next state without an inverter in the loop.
* Flip-flop NMOS are lvt for margin at 1.3 GHz at ss.

* rst is the divider's reset. It is latched in state 001 and then forces s1 high,
* so the prescaler runs on through 100 and 110 and stops in 111 with pout high.
* The counters therefore see one pout edge in reset at least a clock after rst
* rose, and 111 leaves by way of 011 as 110 does, so the first pout edge after
* release comes a whole prescaler period later, as edge 1 of a counter cycle.

* s1 <= not(s2 or (s3 and mc)) or stop, mc is sampled on the edge that leaves 001
Xf1p1 f1a s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series, x1 up within half a 1.3 GHz cycle at ss
Xf1p2 f1b s3 f1a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xf1p3 f1b mc f1a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xf1p4 x1 ck f1b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xf1n1 x1 s2 f1f vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt for the ss margin, on the shared foot
Xf1n2 x1 s3 f1c vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series with the foot
Xf1n3 f1c mc f1f vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xf1n8 f1f stopb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shared foot, wide so the s2 to x1 fall stays fast
Xf1p7 x1 stopb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds x1 high with the foot off
Xf1p5 y1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge only, half a cycle to rise
Xf1n4 y1 x1 f1d vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ evaluate, sets clock to output
Xf1n5 f1d ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xf1p6 s1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives f2 and the s1 route
Xf1n6 s1 ck f1e vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, low only through y1
Xf1n7 f1e y1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* s2b <= not s1
Xf2p1 f2a s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
Xf2p2 x2 ck f2a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xf2n1 x2 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single device
Xf2p3 y2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge only
Xf2n2 y2 x2 f2b vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ evaluate, sets clock to output
Xf2n3 f2b ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xf2p4 s2b y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives s2, f3 and the s2b route
Xf2n4 s2b ck f2c vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
Xf2n5 f2c y2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* s3 <= s2, taken from s2b
Xf3p1 f3a s2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
Xf3p2 x3 ck f3a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xf3n1 x3 s2b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single device
Xf3p3 y3 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge only
Xf3n2 y3 x3 f3b vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ evaluate
Xf3n3 f3b ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xf3p4 s3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives f1 only
Xf3n4 s3 ck f3c vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
Xf3n5 f3c y3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* s2 for f1 and the output
Xi1p s2 s2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ critical loop s2b to f1, 2:1 for equal edges
Xi1n s2 s2b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* pout follows s2 and rises three clocks before mc is sampled
Xi2p s2o s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, light load on s2
Xi2n s2o s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi3p pout s2o vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ both counters, about 40 fF with route
Xi3n pout s2o vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* stop latch, set by rst in state 001 and cleared as soon as rst falls
Xh1p1 setb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a whole clock to set
Xh1p2 setb s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xh1p3 setb s2o vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xh1n1 setb rst nh1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, minimum, light on s3 and s2o
Xh1n2 nh1 s3 nh2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xh1n3 nh2 s2o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xh2p1 stop setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xh2p2 stop stopb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xh2n1 stop setb nh3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xh2n2 nh3 stopb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xh3p1 stopb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ release from rst in one gate, into the foot
Xh3p2 stopb stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xh3n1 stopb rst nh4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, minimum
Xh3n2 nh4 stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimates
Cw_x1 x1 vss 2.5f
Cw_y1 y1 vss 2.5f
Cw_s1 s1 vss 3f
Cw_f1a f1a vss 2f
Cw_f1b f1b vss 2f
Cw_f1c f1c vss 2f
Cw_f1d f1d vss 2f
Cw_f1e f1e vss 2f
Cw_f1f f1f vss 2f
Cw_x2 x2 vss 2.5f
Cw_y2 y2 vss 2.5f
Cw_s2b s2b vss 3.5f
Cw_f2a f2a vss 2f
Cw_f2b f2b vss 2f
Cw_f2c f2c vss 2f
Cw_x3 x3 vss 2.5f
Cw_y3 y3 vss 2.5f
Cw_s3 s3 vss 3.5f
Cw_f3a f3a vss 2f
Cw_f3b f3b vss 2f
Cw_f3c f3c vss 2f
Cw_s2 s2 vss 3.5f
Cw_s2o s2o vss 2.5f
Cw_pout pout vss 7f
Cw_setb setb vss 2.5f
Cw_stop stop vss 2.5f
Cw_stopb stopb vss 3f
Cw_nh1 nh1 vss 2f
Cw_nh2 nh2 vss 2f
Cw_nh3 nh3 vss 2f
Cw_nh4 nh4 vss 2f
.ends labon_presc45
