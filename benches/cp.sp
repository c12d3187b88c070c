Labon charge pump: currents, mismatch, code range, hold levels and charge per pulse
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclamp clamp 0 {0.4722*vdd}

* A 10 uA DC source into ibias stands in for the bias block on every pump.

* up and down pumps, vcp clamped at vmid through probes
Ibup vdd ibup 10u
Vupu upu 0 {vdd}
Vupbu upbu 0 0
Vc0u c0u 0 {vdd}
Vc1u c1u 0 {vdd}
Vc2u c2u 0 0
Vprobeup clamp vcpup 0
Xup upu upbu vss vdd c0u c1u c2u vss vdd vss ibup vcpup vdd vss labon_cp

Ibdn vdd ibdn 10u
Vdnd dnd 0 {vdd}
Vdnbd dnbd 0 0
Vc0d c0d 0 {vdd}
Vc1d c1d 0 {vdd}
Vc2d c2d 0 0
Vprobedn clamp vcpdn 0
Xdn vss vdd dnd dnbd c0d c1d c2d vss vdd vss ibdn vcpdn vdd vss labon_cp

* pump in hold, tied into the filter
Ibhold vdd ibhold 10u
Vhsel0 hsel0 0 0
Vhsel1 hsel1 0 0
Xhold vss vdd vss vdd vdd vdd vss vdd hsel0 hsel1 ibhold vcphold vdd vss labon_cp
Xholdf vcphold vctrlhold vss labon_lpf

* idle pump on its own supply, for power (the stand-in's 10 uA counts)
Vddidle vddidle 0 {vdd}
Ibidle vddidle ibidle 10u
Vprobeidle clamp vcpidle 0
Xidle vss vddidle vss vddidle vddidle vddidle vss vss vddidle vss ibidle vcpidle vddidle vss labon_cp

* pulsed pump into the filter
* Tied at vmid until 50 ns, then one 10 ns UP pulse at 150 ns. up and upb each come through
* a kit inverter from complementary 80 ps edges behind 300 ohm.
Ibpulse vdd ibpulse 10u
Vupa upa 0 pulse({vdd} 0 150n 80p 80p 10n 300n)
Vupb upb 0 pulse(0 {vdd} 150n 80p 80p 10n 300n)
Rupa upa upa1 300
Rupb upb upb1 300
XMupn uppulse upa1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupp uppulse upa1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMupbn upbpulse upb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupbp upbpulse upb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vholdpulse holdpulse 0 pwl(0 {vdd} 50n {vdd} 51n 0)
Xpulse uppulse upbpulse vss vdd vdd vdd vss holdpulse vdd vss ibpulse vcppulse vdd vss labon_cp
Xpulsef vcppulse vctrlpulse vss labon_lpf

* filter alone, for its capacitance
Vac vcpac 0 dc 0 ac 1
Xacf vcpac vctrlac vss labon_lpf

.options method=trap
.control
set num_threads=1

* code 3 at vmid, hold at vlo
op
let vd = v(vdd)
set vdv = "$&vd"
let iup = -i(vprobeup)*1e6
let idn = i(vprobedn)*1e6
echo icp_up_ua = $&iup
echo icp_dn_ua = $&idn
let pwr = -i(vddidle)*vd*1e3
echo power_mw = $&pwr
echo vlo_v = $&v(vcphold)

* hold at vmid and vhi
alter vhsel0 = $vdv
op
echo vmid_v = $&v(vcphold)
alter vhsel0 = 0
alter vhsel1 = $vdv
op
echo vhi_v = $&v(vcphold)

* worst mismatch over 0.45 to 1.25 V
dc vclamp 0.45 1.25 0.02
let upsweep = -i(vprobeup)
let dnsweep = i(vprobedn)
let mismatch = abs(upsweep - dnsweep)/((upsweep + dnsweep)/2)*100
let worst = vecmax(mismatch)
echo mismatch_pct = $&worst

* codes 0 and 7 at vmid
alter vc0u = 0
alter vc1u = 0
alter vc0d = 0
alter vc1d = 0
op
let up0 = -i(vprobeup)*1e6
let dn0 = i(vprobedn)*1e6
let imin = (up0 + dn0 - abs(up0 - dn0))/2
echo icp_min_ua = $&imin
alter vc0u = $vdv
alter vc1u = $vdv
alter vc2u = $vdv
alter vc0d = $vdv
alter vc1d = $vdv
alter vc2d = $vdv
op
let up7 = -i(vprobeup)*1e6
let dn7 = i(vprobedn)*1e6
let imax = (up7 + dn7 + abs(up7 - dn7))/2
echo icp_max_ua = $&imax

* filter capacitance at 10 kHz
ac lin 1 10k 10k
let cfilt = mag(i(vac))/(2*pi*10e3)*1e12
set cfiltv = "$&cfilt"
echo cfilt_pf = $&cfilt

* vcp step of one pulse, against 70 uA x 10 ns on 62 pF, and as charge on the measured filter
tran 0.2n 440n
meas tran vbefore find v(vcppulse) at=140n
meas tran vafter find v(vcppulse) at=440n
let step = (vafter - vbefore)*1e3
let stepnominal = 70e-6*10e-9/62e-12*1e3
let steperror = (step/stepnominal - 1)*100
let chargeerror = (step*1e-3*$cfiltv*1e-12/700e-15 - 1)*100
echo step_mv = $&step
echo step_err_pct = $&steperror
echo charge_err_pct = $&chargeerror
.endc
.end
