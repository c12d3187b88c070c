* labon_bias: beta-multiplier bias with start-up, one current out per consumer, ib_cp from vdd over res_high_po
.subckt labon_bias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd vss

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* beta multiplier core, 5 uA a branch
xmn1 biasn biasn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2.5 uA, long for matching
xmn2 biasp biasn degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4
xmp1 biasn biasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 1.71 V
xmp2 biasp biasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output unit
xrb1 degen degen_mid vss sky130_fd_pr__res_high_po w=1 l=21.4 $ sets 5 uA at tt
xrb2 degen_mid vss vss sky130_fd_pr__res_high_po w=1 l=21.4 $ 15 kohm in all

* start-up
xmsl start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 0.7 uA
xmss start biasn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of mn1, sinks 7x the pull-up
xmsk biasp start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick, pulls biasp down

* disable
xmdp biasp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmdn biasn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmds start enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* outputs, 20 uA each
* Each output is its own mirror of mp2, so one consumer cannot steal another's current.
xmoring ib_ring biasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 m=2 ad=0.93 as=0.93 pd=7.78 ps=7.78 $ 1.6 x mp2, 8 uA that rises with temperature
xmorc ib_ring rgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=2 m=2 ad=1.39 as=1.39 pd=10.18 ps=10.18 $ 2.4 x mrp, 12 uA that falls with temperature
xmobufi ib_bufi biasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 x mp2, L=2 for compliance
xmobufq ib_bufq biasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 x mp2, L=2 for compliance
xmodiv ib_div biasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 x mp2, L=2 for compliance
xmotap ib_tap biasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 x mp2, L=2 for compliance

* ring reference, a threshold-referenced 5 uA that falls with temperature
* ib_ring takes 8 uA of the core's current, which rises with temperature, and 12 uA of this one; the sum
* moves 3 % or less from -40 to 125 C, so the ring's frequency keeps only its own small drift.
xmr1 rdrive rsense vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide, near weak inversion for a steep Vgs tempco
xmr2 rgate rdrive rsense vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower, low Vgs for headroom at 1.71 V
xrr rsense vss vss sky130_fd_pr__res_high_po w=0.35 l=115 $ Vgs over about 115 kohm
xmrp rgate rgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as the core mirror
xmrb rdrive rgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 into mr1
xmrs rdrive biasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up trickle from the core, a fortieth of a unit by W/L
xmrdp rgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmrdn rdrive enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* vdd divider for the pump reference
xrd1 vdd half vss sky130_fd_pr__res_high_po w=0.35 l=700 $ 0.7 Mohm, 1.3 uA
xrd2 half divider_foot vss sky130_fd_pr__res_high_po w=0.35 l=700 $ equal halves, ratio exact
xmdsw divider_foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 kohm on, 0.04 % error

* amplifier forcing vdd/2 onto the pump resistor
xmat tail biasn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail for slew
xmaa mirror force tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low gm for loop stability
xmab gate_cp half tail vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair
xcc gate_cp zero sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ Miller, 0.15 pF
xrz zero force vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm, zero into the left half plane
xmla mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, lvt for output swing
xmlb gate_cp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load
xmgd gate_cp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* pump reference, vdd/2 over 42 segments drawn like R2
* The segments must stay w=1 l=12 like the filter's R2, so ib_cp times R2 holds over temperature and resistor corner.
xmpref force gate_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as the core mirror
xmocp ib_cp gate_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:2
xrc1 force seg1 vss sky130_fd_pr__res_high_po w=1 l=12
xrc2 seg1 seg2 vss sky130_fd_pr__res_high_po w=1 l=12
xrc3 seg2 seg3 vss sky130_fd_pr__res_high_po w=1 l=12
xrc4 seg3 seg4 vss sky130_fd_pr__res_high_po w=1 l=12
xrc5 seg4 seg5 vss sky130_fd_pr__res_high_po w=1 l=12
xrc6 seg5 seg6 vss sky130_fd_pr__res_high_po w=1 l=12
xrc7 seg6 seg7 vss sky130_fd_pr__res_high_po w=1 l=12
xrc8 seg7 seg8 vss sky130_fd_pr__res_high_po w=1 l=12
xrc9 seg8 seg9 vss sky130_fd_pr__res_high_po w=1 l=12
xrc10 seg9 seg10 vss sky130_fd_pr__res_high_po w=1 l=12
xrc11 seg10 seg11 vss sky130_fd_pr__res_high_po w=1 l=12
xrc12 seg11 seg12 vss sky130_fd_pr__res_high_po w=1 l=12
xrc13 seg12 seg13 vss sky130_fd_pr__res_high_po w=1 l=12
xrc14 seg13 seg14 vss sky130_fd_pr__res_high_po w=1 l=12
xrc15 seg14 seg15 vss sky130_fd_pr__res_high_po w=1 l=12
xrc16 seg15 seg16 vss sky130_fd_pr__res_high_po w=1 l=12
xrc17 seg16 seg17 vss sky130_fd_pr__res_high_po w=1 l=12
xrc18 seg17 seg18 vss sky130_fd_pr__res_high_po w=1 l=12
xrc19 seg18 seg19 vss sky130_fd_pr__res_high_po w=1 l=12
xrc20 seg19 seg20 vss sky130_fd_pr__res_high_po w=1 l=12
xrc21 seg20 seg21 vss sky130_fd_pr__res_high_po w=1 l=12
xrc22 seg21 seg22 vss sky130_fd_pr__res_high_po w=1 l=12
xrc23 seg22 seg23 vss sky130_fd_pr__res_high_po w=1 l=12
xrc24 seg23 seg24 vss sky130_fd_pr__res_high_po w=1 l=12
xrc25 seg24 seg25 vss sky130_fd_pr__res_high_po w=1 l=12
xrc26 seg25 seg26 vss sky130_fd_pr__res_high_po w=1 l=12
xrc27 seg26 seg27 vss sky130_fd_pr__res_high_po w=1 l=12
xrc28 seg27 seg28 vss sky130_fd_pr__res_high_po w=1 l=12
xrc29 seg28 seg29 vss sky130_fd_pr__res_high_po w=1 l=12
xrc30 seg29 seg30 vss sky130_fd_pr__res_high_po w=1 l=12
xrc31 seg30 seg31 vss sky130_fd_pr__res_high_po w=1 l=12
xrc32 seg31 seg32 vss sky130_fd_pr__res_high_po w=1 l=12
xrc33 seg32 seg33 vss sky130_fd_pr__res_high_po w=1 l=12
xrc34 seg33 seg34 vss sky130_fd_pr__res_high_po w=1 l=12
xrc35 seg34 seg35 vss sky130_fd_pr__res_high_po w=1 l=12
xrc36 seg35 seg36 vss sky130_fd_pr__res_high_po w=1 l=12
xrc37 seg36 seg37 vss sky130_fd_pr__res_high_po w=1 l=12
xrc38 seg37 seg38 vss sky130_fd_pr__res_high_po w=1 l=12
xrc39 seg38 seg39 vss sky130_fd_pr__res_high_po w=1 l=12
xrc40 seg39 seg40 vss sky130_fd_pr__res_high_po w=1 l=12
xrc41 seg40 seg41 vss sky130_fd_pr__res_high_po w=1 l=12
xrc42 seg41 vss vss sky130_fd_pr__res_high_po w=1 l=12

* wire loads, outputs routed about 300 um
Cw_enb enb vss 4f
Cw_biasn biasn vss 6f
Cw_biasp biasp vss 8f
Cw_degen degen vss 4f
Cw_degen_mid degen_mid vss 3f
Cw_start start vss 3f
Cw_half half vss 4f
Cw_divider_foot divider_foot vss 3f
Cw_tail tail vss 3f
Cw_mirror mirror vss 3f
Cw_gate_cp gate_cp vss 5f
Cw_force force vss 4f
Cw_zero zero vss 2f
Cw_seg1 seg1 vss 2.5f
Cw_seg2 seg2 vss 2.5f
Cw_seg3 seg3 vss 2.5f
Cw_seg4 seg4 vss 2.5f
Cw_seg5 seg5 vss 2.5f
Cw_seg6 seg6 vss 2.5f
Cw_seg7 seg7 vss 2.5f
Cw_seg8 seg8 vss 2.5f
Cw_seg9 seg9 vss 2.5f
Cw_seg10 seg10 vss 2.5f
Cw_seg11 seg11 vss 2.5f
Cw_seg12 seg12 vss 2.5f
Cw_seg13 seg13 vss 2.5f
Cw_seg14 seg14 vss 2.5f
Cw_seg15 seg15 vss 2.5f
Cw_seg16 seg16 vss 2.5f
Cw_seg17 seg17 vss 2.5f
Cw_seg18 seg18 vss 2.5f
Cw_seg19 seg19 vss 2.5f
Cw_seg20 seg20 vss 2.5f
Cw_seg21 seg21 vss 2.5f
Cw_seg22 seg22 vss 2.5f
Cw_seg23 seg23 vss 2.5f
Cw_seg24 seg24 vss 2.5f
Cw_seg25 seg25 vss 2.5f
Cw_seg26 seg26 vss 2.5f
Cw_seg27 seg27 vss 2.5f
Cw_seg28 seg28 vss 2.5f
Cw_seg29 seg29 vss 2.5f
Cw_seg30 seg30 vss 2.5f
Cw_seg31 seg31 vss 2.5f
Cw_seg32 seg32 vss 2.5f
Cw_seg33 seg33 vss 2.5f
Cw_seg34 seg34 vss 2.5f
Cw_seg35 seg35 vss 2.5f
Cw_seg36 seg36 vss 2.5f
Cw_seg37 seg37 vss 2.5f
Cw_seg38 seg38 vss 2.5f
Cw_seg39 seg39 vss 2.5f
Cw_seg40 seg40 vss 2.5f
Cw_seg41 seg41 vss 2.5f
Cw_rdrive rdrive vss 3f
Cw_rsense rsense vss 4f
Cw_rgate rgate vss 4f
Cw_ib_ring ib_ring vss 32f
Cw_ib_cp ib_cp vss 32f
Cw_ib_bufi ib_bufi vss 32f
Cw_ib_bufq ib_bufq vss 32f
Cw_ib_div ib_div vss 32f
Cw_ib_tap ib_tap vss 32f
.ends labon_bias
