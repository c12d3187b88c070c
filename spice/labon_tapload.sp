* labon_tapload: input stage of labon_outbuf as a dummy load for ring tap 3
.subckt labon_tapload inp inn ib vdd vss

* bias and tail, as in labon_outbuf
Xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ib diode, 16 units
Xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 160 uA tail

* input pair and diode loads
Xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as labon_outbuf
Xm2 d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as labon_outbuf
Xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm5 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate loads of the output mirrors, kept as capacitors so d1 and d2 settle alike
Xm4 vdd d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm6 vdd d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim DAC held at mid code: 32 units into d1, 31 plus the 47 fixed ones into d2
Xrc1 vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, 9 uA divider
Xrc2 vcas vss vss sky130_fd_pr__res_high_po w=0.35 l=100
Xmsaa sa ib sa_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 5
Xmsab sa_1 ib sa_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmsac sa_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmsba sb ib sb_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=31 mult=31 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bits 0 to 4
Xmsbb sb_1 ib sb_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=31 mult=31 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmsbc sb_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=31 mult=31 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmsfa sf ib sf_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=47 mult=47 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed units
Xmsfb sf_1 ib sf_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=47 mult=47 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmsfc sf_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=47 mult=47 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsa d1 vcas sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsa0 d1 vss sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=31 mult=31 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off
Xsb d2 vcas sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=31 mult=31 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsb0 d2 vss sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off
Xsf d2 vcas sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=47 mult=47 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
Cw_ib ib vss 3f
Cw_tail tail vss 3f
Cw_d1 d1 vss 3.5f
Cw_d2 d2 vss 3.5f
Cw_vcas vcas vss 4f
Cw_sa sa vss 2.5f
Cw_sb sb vss 2.5f
Cw_sf sf vss 2.5f
.ends labon_tapload
