* labon_outbuf: CML-to-CMOS clock buffer with 6-bit duty trim
.subckt labon_outbuf inp inn t0 t1 t2 t3 t4 t5 ib out vdd vss

* bias, 1.25 uA a unit device
Xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ib diode, 16 units
Xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 160 uA tail; the current sets how hard the mirrors switch

* input pair and diode loads
Xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide enough to keep the tail in saturation at the ring's 1.1 V low common mode
Xm2 d2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
Xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 um by 0.3 um, matched yet fast; bigger loads were slower and gave more offset
Xm5 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same

* output branch
Xm4 a d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pull-up mirror 1:1
Xm6 e d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror 1:1
Xm7 e e n7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pull-down mirror
Xm8 a e n8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pull-down mirror
Xrn7 n7 vss vss sky130_fd_pr__res_high_po w=0.69 l=3.18 $ 1.5 kohm, degeneration cuts the mirror's Vt mismatch
Xrn8 n8 vss vss sky130_fd_pr__res_high_po w=0.69 l=3.18 $ 1.5 kohm

* trim DAC: a bit at 1 steers its current into d1 (longer high time), at 0 into d2.
* The switch gates swing only to vcas, so the switches work as cascodes and d1, d2
* see the same capacitance at every code. The gate drivers run from vcas, so their PMOS
* and the second NMOS are lvt, or they stall in subthreshold at ss and -40 C.
Xmb0 t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpb0 t0b t0 vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xmb1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpb1 t1b t1 vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xmb2 t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpb2 t2b t2 vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xmb3 t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpb3 t3b t3 vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xmb4 t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpb4 t4b t4 vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xmb5 t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpb5 t5b t5 vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xmg0 g0 t0b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpg0 g0 t0b vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xmg1 g1 t1b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpg1 g1 t1b vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xmg2 g2 t2b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpg2 g2 t2b vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xmg3 g3 t3b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpg3 g3 t3b vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xmg4 g4 t4b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpg4 g4 t4b vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xmg5 g5 t5b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpg5 g5 t5b vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68

* cascode level
Xrc1 vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, 9 uA divider
Xrc2 vcas vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* sinks
Xms0a s0 ib s0_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three L 1 devices in series make a unit of about 0.4 uA that tracks the L 1 tail
Xms0b s0_1 ib s0_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms0c s0_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms1a s1 ib s1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units
Xms1b s1_1 ib s1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms1c s1_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms2a s2 ib s2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units
Xms2b s2_1 ib s2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms2c s2_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms3a s3 ib s3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units
Xms3b s3_1 ib s3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms3c s3_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms4a s4 ib s4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units
Xms4b s4_1 ib s4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms4c s4_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms5a s5 ib s5_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 units
Xms5b s5_1 ib s5_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms5c s5_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmsfa sf ib sf_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=47 mult=47 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit centres code 32, 46 pull the mid-code duty down toward 50 %
Xmsfb sf_1 ib sf_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=47 mult=47 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmsfc sf_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=47 mult=47 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches, m equal to the bit weight so every switch runs at the same density
Xsf d2 vcas sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=47 mult=47 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always on
Xsa0 d1 g0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsb0 d2 t0b s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsa1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsb1 d2 t1b s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsa2 d1 g2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsb2 d2 t2b s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsa3 d1 g3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsb3 d2 t3b s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsa4 d1 g4 s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsb4 d2 t4b s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsa5 d1 g5 s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsb5 d2 t5b s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42

* inverter chain, fanout about 3
Xn1 b a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xn2 c b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xp2 c b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xn3 f c vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp3 f c vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn4 out f vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 100 fF
Xp4 out f vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 100 fF

* estimated wire loads
Cw_ib ib vss 3f
Cw_tail tail vss 3f
Cw_d1 d1 vss 3.5f
Cw_d2 d2 vss 3.5f
Cw_e e vss 3f
Cw_a a vss 3f
Cw_n7 n7 vss 2.2f
Cw_n8 n8 vss 2.2f
Cw_b b vss 2.5f
Cw_c c vss 2.5f
Cw_f f vss 3f
Cw_out out vss 4f
Cw_vcas vcas vss 4f
Cw_sf sf vss 2.5f
Cw_s0 s0 vss 2.5f
Cw_s1 s1 vss 2.5f
Cw_s2 s2 vss 2.5f
Cw_s3 s3 vss 2.5f
Cw_s4 s4 vss 2.5f
Cw_s5 s5 vss 2.5f
Cw_t0b t0b vss 2.5f
Cw_t1b t1b vss 2.5f
Cw_t2b t2b vss 2.5f
Cw_t3b t3b vss 2.5f
Cw_t4b t4b vss 2.5f
Cw_t5b t5b vss 2.5f
Cw_g0 g0 vss 2.5f
Cw_g1 g1 vss 2.5f
Cw_g2 g2 vss 2.5f
Cw_g3 g3 vss 2.5f
Cw_g4 g4 vss 2.5f
Cw_g5 g5 vss 2.5f
.ends labon_outbuf
