* labon_pll: the analog loop, every block wired as in the architecture
.subckt labon_pll ref_in en b0 b1 b2 m4 a0 a1 icp0 icp1 icp2 hold hsel0 hsel1 hsel2 hsel3 div_rst bias_fast
+ ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ clk_i clk_q ref fb win_up win_dn dhi_i dhi_q vdd vss

* reference and detector
xrefbuf ref_in ref vdd vss labon_refbuf
xpfd ref fb up upb dn dnb win_up win_dn vdd vss labon_pfd

* pump and filter
xcp up upb dn dnb icp0 icp1 icp2 hold hsel0 hsel1 hsel2 hsel3 ib_cp vcp vdd vss labon_cp
xlpf vcp vctrl vss labon_lpf

* bias
xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd vss labon_bias

* ring and its four tap loads
xring vctrl b0 b1 b2 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd vss bias_fast labon_ring
xbufi op0 on0 ti0 ti1 ti2 ti3 ti4 ti5 ib_bufi clk_i vdd vss labon_outbuf
xbufq op2 on2 tq0 tq1 tq2 tq3 tq4 tq5 ib_bufq clk_q vdd vss labon_outbuf
xdivbuf op1 on1 vss vss vss vss vss vdd ib_div ck vdd vss labon_outbuf
xtap op3 on3 ib_tap vdd vss labon_tapload

* pulse-swallow divider
xpresc ck mc div_rst pout vdd vss labon_presc45
xpcount pout m4 div_rst fb vdd vss labon_pcount
xscount pout a0 a1 fb div_rst mc vdd vss labon_scount

* duty detectors
xdeti ref clk_i dhi_i vdd vss labon_dutydet
xdetq ref clk_q dhi_q vdd vss labon_dutydet
.ends labon_pll
