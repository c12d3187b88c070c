* labon_refbuf: reference input buffer
.subckt labon_refbuf ref_in ref vdd vss

* ac coupling and self-biased input inverter
XC1 ref_in a sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, corner well below 50 MHz
XR1 b a vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 190 kohm bias feedback
XM1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ biased at its trip point, 20 uA
XM2 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ lvt puts the trip point near mid-rail

* schmitt stage
XM3 sn b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 c b sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM5 sn c vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hysteresis
XM6 sp b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM7 c b sp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM8 sp c vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hysteresis

* output drivers, about 20 fF
XM9 d c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 d c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM11 ref d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM12 ref d vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* estimated wire loads; ref runs about 100 um to the detector and the logic
Cw_ref ref vss 12f
Cw_a a vss 3f
Cw_b b vss 3f
Cw_c c vss 2.5f
Cw_d d vss 2.5f
Cw_sn sn vss 2f
Cw_sp sp vss 2f

.ends labon_refbuf
