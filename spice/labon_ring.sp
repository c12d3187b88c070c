* labon_ring: four-stage differential ring oscillator with 3-bit band bank

* one delay stage
.subckt labon_ring_stage inp inn outp outn nbias vctrl vdd vss
* symmetric load, diode sets the low level and the swing
XLP outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.6 to 0.8 V swing over the tail range
XLN outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.6 to 0.8 V swing over the tail range
XXP outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the diode, no latch
XXN outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the diode, no latch

* input pair
XIP outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt for speed, minimum L
XIN outp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt for speed, minimum L

* tail: fixed part from ib plus the degenerated vctrl part
XT tail nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 x ib, 0.24 mA, keeps it running at 0.45 V
XV tail vctrl deg vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0 to 0.3 mA over the window
* At l = 1.25 the pump code table's count-39 target for band 7 at ff sat 0.01 % above that band's
* floor, on the flat foot of its curve, and took band 7's end bin to code 7 (5.5 MHz of bandwidth
* at N = 12). At 1.31 the floor sits 0.2 % higher against vmid and that target drops out.
XR deg vss vss sky130_fd_pr__res_high_po w=0.69 l=1.31 $ about 0.92 kohm, sets Kvco; more would eat the tail's headroom at 1.25 V

Cw_tail tail vss 3f
Cw_deg deg vss 2.5f
.ends labon_ring_stage

* band capacitors on one output; a high bit adds its capacitor
.subckt labon_ring_bank out b0 b1 b2 vdd vss
* weights 1 : 1.9 : 3.9 against the fixed load keep every step below 13 %
XC0 out s0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ 13 fF
XC1 out s1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 25 fF
XC2 out s2 sky130_fd_pr__cap_mim_m3_1 w=4.86 l=4.86 $ 50 fF; band 4 at ff must start above 650 MHz at 0.45 V

* switches, each two fingers round one drain
* With its bit low a plate follows the tap, so every bit of junction on it loads the tap. Two
* fingers halve the drain's area and leave it almost no sidewall for the same on-resistance.
XS0 s0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ RC under 10 ps, 2 x 0.5 um
XS1 s1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ RC under 10 ps, 2 x 1 um
XS2 s2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ RC under 10 ps, 2 x 2 um

* off plates held at the tap's mean
* Behind the off switch alone a plate follows the taps' step at start-up and creeps back for
* hundreds of ns, so a band would depend on how long the ring has run. Tied to its own tap through
* a PMOS gated by the bit, it carries almost no signal current and has nothing to creep back. A
* resistor to vdd was rejected because its loss then sets the band (+5 % at band 0 for 100 kohm).
XP0 s0 b0 out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ minimum; source shared with XP1, off with the bit high
XP1 s1 b1 out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.06 pd=1.42 ps=0.71 $ minimum; source shared with XP0
XP2 s2 b2 out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

Cw_s0 s0 vss 2.2f
Cw_s1 s1 vss 2.2f
Cw_s2 s2 vss 2.2f
.ends labon_ring_bank

.subckt labon_ring vctrl b0 b1 b2 ib op0 on0 op1 on1 op2 on2 op3 on3 vdd vss bias_fast
XD ib ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes ib, 20 uA

* tail gate filter
* The frequency follows this line about five times harder than vctrl, so the bias block's noise is
* filtered here, 20 kHz against a loop bandwidth of 1 to 4 MHz. bias_fast shorts the resistor from
* start until the search. The capacitor is kept small because only ib (20 uA) charges it in the
* start wait, and 20 pF was still charging at the end of the bias bench's 1 us run.
* res_xhigh_po would be a fifth as long, but its model carries no body noise in .noise.
XRF ib nbias vss sky130_fd_pr__res_high_po w=0.35 l=1600 $ 1.6 Mohm, its noise into 5 pF is 3 nV/rtHz at 1 MHz
XCF nbias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, charged by ib in 250 ns

* bypass
* Both line ends sit near 1 V, where a lone NMOS with its gate at vdd barely conducts at ss and
* -40 C, so the bypass is a transmission gate of lvt devices.
XFP fast_n bias_fast vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter for the PMOS side
XFN fast_n bias_fast vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter for the PMOS side
XSF ib bias_fast nbias vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, its gate's charge kicks 5 pF at release
XSP ib fast_n nbias vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the charge at ss and -40 C

* ring, crossed at stage 0
XS0 on3 op3 op0 on0 nbias vctrl vdd vss labon_ring_stage
XS1 op0 on0 op1 on1 nbias vctrl vdd vss labon_ring_stage
XS2 op1 on1 op2 on2 nbias vctrl vdd vss labon_ring_stage
XS3 op2 on2 op3 on3 nbias vctrl vdd vss labon_ring_stage

* band bank, the same on all eight outputs
XBP0 op0 b0 b1 b2 vdd vss labon_ring_bank
XBN0 on0 b0 b1 b2 vdd vss labon_ring_bank
XBP1 op1 b0 b1 b2 vdd vss labon_ring_bank
XBN1 on1 b0 b1 b2 vdd vss labon_ring_bank
XBP2 op2 b0 b1 b2 vdd vss labon_ring_bank
XBN2 on2 b0 b1 b2 vdd vss labon_ring_bank
XBP3 op3 b0 b1 b2 vdd vss labon_ring_bank
XBN3 on3 b0 b1 b2 vdd vss labon_ring_bank

* wire loads, 60 um a tap
Cw_op0 op0 vss 8f
Cw_on0 on0 vss 8f
Cw_op1 op1 vss 8f
Cw_on1 on1 vss 8f
Cw_op2 op2 vss 8f
Cw_on2 on2 vss 8f
Cw_op3 op3 vss 8f
Cw_on3 on3 vss 8f
Cw_ib ib vss 10f
Cw_nbias nbias vss 10f
Cw_fast_n fast_n vss 2.5f
Cw_vctrl vctrl vss 10f
Cw_b0 b0 vss 12f
Cw_b1 b1 vss 12f
Cw_b2 b2 vss 12f
.ends labon_ring
