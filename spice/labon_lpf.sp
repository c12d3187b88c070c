* labon_lpf: third-order passive loop filter
.subckt labon_lpf vcp vctrl vss

* C1 2 pF
XC1 vcp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ one C2 unit

* R2 + C2: 8.6 kohm, 60 pF
* R2 keeps w=1 and l=12 segments like the bias reference resistor, so Icp R2 tracks; two segments give 8.6 kohm.
XR2a vcp r2m vss sky130_fd_pr__res_high_po w=1 l=12
XR2b r2m c2top vss sky130_fd_pr__res_high_po w=1 l=12
XC2 c2top vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 m=30 $ 30 x 2 pF units

* R3 15 kohm: seven pairs of parallel segments
XR3a vcp r3a vss sky130_fd_pr__res_high_po w=1 l=12 m=2
XR3b r3a r3b vss sky130_fd_pr__res_high_po w=1 l=12 m=2
XR3c r3b r3c vss sky130_fd_pr__res_high_po w=1 l=12 m=2
XR3d r3c r3d vss sky130_fd_pr__res_high_po w=1 l=12 m=2
XR3e r3d r3e vss sky130_fd_pr__res_high_po w=1 l=12 m=2
XR3f r3e r3f vss sky130_fd_pr__res_high_po w=1 l=12 m=2
XR3g r3f vctrl vss sky130_fd_pr__res_high_po w=1 l=12 m=2

* C3 0.3 pF; the ring's vctrl input adds about 29 fF at 0.85 V, so C3 is 0.33 pF in all
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* wire loads
Cw_vcp vcp vss 12f
Cw_r2m r2m vss 2.2f
Cw_c2top c2top vss 22f
Cw_r3a r3a vss 2.2f
Cw_r3b r3b vss 2.2f
Cw_r3c r3c vss 2.2f
Cw_r3d r3d vss 2.2f
Cw_r3e r3e vss 2.2f
Cw_r3f r3f vss 2.2f
Cw_vctrl vctrl vss 12f
.ends labon_lpf
