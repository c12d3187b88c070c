Labon charge pump from labon_bias: code currents and match over the window, hold levels, start from en, charge per pulse
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclamp clamp 0 {0.4722*vdd}

* en is high for the DC analyses and rises at 20 ns in the transient, where the biases on en start from zero
Ven ensrc 0 dc {vdd} pulse(0 {vdd} 20n 200p 200p 1 2)
Ren ensrc en 300

* Each pump has its own labon_bias, whose ib_cp feeds its ibias as in the loop.
* code, shared by the up and down pumps
Vc0 c0 0 {vdd}
Vc1 c1 0 {vdd}
Vc2 c2 0 0

* up pump, vcp held through a probe
xbiasup en ringup ibcpup bufiup bufqup divup tapup vdd vss labon_bias
Vprobeib ibcpup ibup 0
Vprobeup clamp vcpup 0
xup vdd vss vss vdd c0 c1 c2 vss vss vss vss vss ibup vcpup vdd vss labon_cp

* down pump
xbiasdn en ringdn ibdn bufidn bufqdn divdn tapdn vdd vss labon_bias
Vprobedn clamp vcpdn 0
xdn vss vdd vdd vss c0 c1 c2 vss vss vss vss vss ibdn vcpdn vdd vss labon_cp

* pump in hold into the filter, on its own supply for power
Vddhold vddhold 0 {vdd}
Vhold hold 0 {vdd}
Vhsel0 hsel0 0 0
Vhsel1 hsel1 0 0
Vhsel2 hsel2 0 0
Vhsel3 hsel3 0 0
xbiashold en ringh ibhold bufih bufqh divh taph vdd vss labon_bias
xhold vss vddhold vss vddhold vddhold vddhold vss hold hsel0 hsel1 hsel2 hsel3 ibhold vcphold vddhold vss labon_cp
xholdf vcphold vctrlhold vss labon_lpf
* cold start, filter empty
.ic v(vcphold)=0 v(vctrlhold)=0 v(xholdf.r2m)=0 v(xholdf.c2top)=0 v(xhold.dum)=0 v(xhold.tout)=0

* pulsed pump into the filter, code 3, its bias on from the start
* Tied at vmid until 50 ns, then one 10 ns UP pulse at 150 ns. up and upb each come through
* a kit inverter from complementary 80 ps edges behind 300 ohm.
xbiaspulse vdd ringp ibpulse bufip bufqp divp tapp vdd vss labon_bias
Vupa upa 0 pulse({vdd} 0 150n 80p 80p 10n 10u)
Vupb upb 0 pulse(0 {vdd} 150n 80p 80p 10n 10u)
Rupa upa upa1 300
Rupb upb upb1 300
XMupn uppulse upa1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupp uppulse upa1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMupbn upbpulse upb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupbp upbpulse upb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vholdpulse holdpulse 0 pwl(0 {vdd} 50n {vdd} 51n 0)
xpulse uppulse upbpulse vss vdd vdd vdd vss holdpulse vss vss vdd vss ibpulse vcppulse vdd vss labon_cp
xpulsef vcppulse vctrlpulse vss labon_lpf

* the other bias outputs into diodes, as their consumers load them
xdring ringup ringup vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddring ringdn ringdn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdhring ringh ringh vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpring ringp ringp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter alone, for its capacitance
Vac vcpac 0 dc 0 ac 1
xacf vcpac vctrlac vss labon_lpf

* R2 as labon_lpf draws it, two w = 1 l = 12 segments, read with 1 uA
Ir2 vss r2 1u
xr2a r2 r2m vss sky130_fd_pr__res_high_po w=1 l=12
xr2b r2m vss vss sky130_fd_pr__res_high_po w=1 l=12

* Plain trap leaves the probe currents alternating from point to point, so xmu damps it.
* Every operating point here ends in gmin stepping, because plain Newton iteration does not
* converge on the four labon_bias blocks, so noopiter skips the plain try.
* KLU takes about a third off the run time against the default solver.
.options method=trap xmu=0.4 noopiter klu
.control
set num_threads=1

* made here, so that they outlive each analysis' plot
let vmidn = 0
let jmid = 0
let fmid = 0
let code = 0
let level_time = 2e-6
let edge = 10e-9

* code 3 at vmid, hold at vlo
op
let vd = v(vdd)
set vdv = "$&vd"
let vmid = v(clamp)
set vmidv = "$&vmid"
let r2 = v(r2)/1e-6
let iup = -i(vprobeup)*1e6
let idn = i(vprobedn)*1e6
echo icp_up_ua = $&iup
echo icp_dn_ua = $&idn
set icp3v = "$&iup"
let icpr2 = iup*1e-6*r2
echo icp_r2_v = $&icpr2
let r2k = r2/1e3
echo r2_kohm = $&r2k
echo vlo_v = $&v(vcphold)
let ibcp = i(vprobeib)*1e6
echo ib_cp_ua = $&ibcp

* hold at vmid (level 4) and vhi (level 8)
alter vhsel2 = $vdv
op
echo vmid_v = $&v(vcphold)
alter vhsel2 = 0
alter vhsel3 = $vdv
op
echo vhi_v = $&v(vcphold)

* pump power out of hold, its reference counted in labon_bias
alter vhold = 0
op
let pwr = -i(vddhold)*$vdv*1e3
echo power_mw = $&pwr
alter vhold = $vdv
alter vhsel2 = $vdv
alter vhsel3 = 0

* filter capacitance at 10 kHz
ac lin 1 10k 10k
let cfilt = mag(i(vac))/(2*pi*10e3)*1e12
set cfiltv = "$&cfilt"
echo cfilt_pf = $&cfilt

* start from en at code 7, hold at vmid from an empty filter; pulse pump alongside
alter vc0 = $vdv
alter vc1 = $vdv
alter vc2 = $vdv
tran 2n 1.5u
let iup7 = -i(vprobeup)
let idn7 = i(vprobedn)
meas tran up7final find iup7 at=1.5u
meas tran up7late find iup7 at=1u
meas tran dn7final find idn7 at=1.5u
meas tran dn7late find idn7 at=1u
meas tran tiefinal find v(vcphold) at=1.5u
meas tran tielate find v(vcphold) at=1u
let errup = abs(iup7/up7final - 1)
let errdn = abs(idn7/dn7final - 1)
let errtie = abs(v(vcphold)/tiefinal - 1)
meas tran tup when errup=0.01 cross=last
meas tran tdn when errdn=0.01 cross=last
meas tran ttie when errtie=0.01 cross=last

* A settling time is printed only when its last 500 ns moved less than a fifth of the 1 % band.
let driftup = abs(up7late/up7final - 1)
let driftdn = abs(dn7late/dn7final - 1)
let drifttie = abs(tielate/tiefinal - 1)
if driftup < 2e-3
  let settleup = (tup - 20n)*1e9
  echo settle_up7_ns = $&settleup
else
  echo cp: UP current at code 7 still moving at the end of the run
end
if driftdn < 2e-3
  let settledn = (tdn - 20n)*1e9
  echo settle_dn7_ns = $&settledn
else
  echo cp: DN current at code 7 still moving at the end of the run
end
if drifttie < 2e-3
  let settletie = (ttie - 20n)*1e9
  echo settle_tie_ns = $&settletie
else
  echo cp: hold tie still moving at the end of the run
end

* charge of one 10 ns UP pulse on the measured filter, against the code 3 current
meas tran vbefore find v(vcppulse) at=140n
meas tran vafter find v(vcppulse) at=440n
let step = (vafter - vbefore)*1e3
let chargeerror = (step*1e-3*$cfiltv*1e-12/($icp3v*1e-6*10e-9) - 1)*100
echo step_mv = $&step
echo charge_err_pct = $&chargeerror

* every code: UP/DN mismatch over 0.45 to 1.25 V, and the current at vmid, on 40 levels of one transient
* Under the HSPICE compatibility mode that sign-off uses, every point of a DC sweep starts cold
* and goes through gmin stepping, 300 to 450 Newton iterations of the whole deck. A transient
* carries each level on from the one before for about 140. Each level holds 2 us, and the step
* grows to 1 us once the pumps have settled. A level whose current still moves by 0.02 % over
* its last microsecond gives no figure. en is held high, and the DC values are set to the first
* level, because the compatibility mode takes the operating point from them and not from the
* waveforms at time zero. vmid is read by straight-line interpolation between the two levels
* around it, as meas does.
let clamp_pwl = vector(160)*0
let c0_pwl = vector(160)*0
let c1_pwl = vector(160)*0
let c2_pwl = vector(160)*0
let clamp_pwl[1] = 0.45
let level = 1
while level < 40
  let code = floor(level/5)
  let n = 4*level - 2
  let t_now = level*level_time
  let clamp_pwl[n] = t_now
  let clamp_pwl[n+1] = clamp_pwl[n-1]
  let clamp_pwl[n+2] = t_now + edge
  let clamp_pwl[n+3] = 0.45 + 0.2*(level - 5*code)
  let c0_pwl[n] = t_now
  let c0_pwl[n+1] = c0_pwl[n-1]
  let c0_pwl[n+2] = t_now + edge
  let c0_pwl[n+3] = (code - 2*floor(code/2))*$vdv
  let c1_pwl[n] = t_now
  let c1_pwl[n+1] = c1_pwl[n-1]
  let c1_pwl[n+2] = t_now + edge
  let c1_pwl[n+3] = (floor(code/2) - 2*floor(code/4))*$vdv
  let c2_pwl[n] = t_now
  let c2_pwl[n+1] = c2_pwl[n-1]
  let c2_pwl[n+2] = t_now + edge
  let c2_pwl[n+3] = floor(code/4)*$vdv
  let level = level + 1
end
let run_end = 40*level_time
let clamp_pwl[158] = run_end
let clamp_pwl[159] = clamp_pwl[157]
let c0_pwl[158] = run_end
let c0_pwl[159] = c0_pwl[157]
let c1_pwl[158] = run_end
let c1_pwl[159] = c1_pwl[157]
let c2_pwl[158] = run_end
let c2_pwl[159] = c2_pwl[157]
alter @vclamp[pwl] = clamp_pwl
alter @vc0[pwl] = c0_pwl
alter @vc1[pwl] = c1_pwl
alter @vc2[pwl] = c2_pwl
alter @ven[pulse] = [ $vdv $vdv 20n 200p 200p 1 2 ]
alter vclamp = 0.45
alter vc0 = 0
alter vc1 = 0
alter vc2 = 0
tran 10n $&run_end 0 1u
let upall = -i(vprobeup)
let dnall = i(vprobedn)

let vmidn = $vmidv
let jmid = floor((vmidn - 0.45)/0.2)
if jmid > 3
  let jmid = 3
end
if jmid < 0
  let jmid = 0
end
let fmid = (vmidn - 0.45 - 0.2*jmid)/0.2
set worstv = 0
set worstcode = 0
let moving = 0
let upsweep = vector(5)
let dnsweep = vector(5)
let k = 0
while k < 8
  let j = 0
  while j < 5
    let t_read = (5*k + j + 1)*level_time - 2*edge
    let t_early = t_read - 1e-6
    let up_read = 0
    let dn_read = 0
    let up_early = 0
    let dn_early = 0
    meas tran up_read find upall at=$&t_read
    meas tran dn_read find dnall at=$&t_read
    meas tran up_early find upall at=$&t_early
    meas tran dn_early find dnall at=$&t_early
    let moved = max(abs(up_read/up_early - 1), abs(dn_read/dn_early - 1))
    if moved > 2e-4
      let moving = moving + 1
      echo "cp: code $&k level $&j moved by $&moved over its last microsecond"
    end
    let upsweep[j] = up_read
    let dnsweep[j] = dn_read
    let j = j + 1
  end
  let upmidua = (upsweep[jmid] + (upsweep[jmid+1] - upsweep[jmid])*fmid)*1e6
  let dnmidua = (dnsweep[jmid] + (dnsweep[jmid+1] - dnsweep[jmid])*fmid)*1e6
  let ratio = upmidua/$icp3v
  let mismatch = abs(upsweep - dnsweep)/((upsweep + dnsweep)/2)*100
  let worstk = vecmax(mismatch)
  if moving < 1
    echo icp_up_ua_c$&k = $&upmidua
    echo icp_dn_ua_c$&k = $&dnmidua
    echo icp_ratio_c$&k = $&ratio
    echo mismatch_pct_c$&k = $&worstk
  end
  if worstk > $worstv
    set worstv = "$&worstk"
    set worstcode = "$&k"
  end
  let k = k + 1
end
if moving < 1
  echo mismatch_pct = $worstv
  echo mismatch_worst_code = $worstcode
else
  echo "cp: $&moving code currents still moving at the end of their level, no code figures"
end

* CPU and wall seconds of this run, from ps; the shell that runs the backquotes is a child of ngspice
echo cpu_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o cputimes= -p`
echo elapsed_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o etimes= -p`
.endc
.end
