labon_pfd bench
.options method=trap
Vdd vdd 0 {vdd}

* reference as in the loop, through its own buffer; the delay is set for each run
Vref ref_src 0 pulse(0 {vdd} 2n 200p 200p 9.8n 20n)
Rref ref_src ref_in 50
Cref ref_in 0 2p
Xrefbuf ref_in ref vdd 0 labon_refbuf
Xdeti ref 0 dhi_i vdd 0 labon_dutydet
Xdetq ref 0 dhi_q vdd 0 labon_dutydet

* divider output stage at M = 4, on a 200 MHz pout through two kit inverters
Vpout pout_src 0 pulse(0 {vdd} 3n 100p 100p 2.4n 5n)
XN1 pout_b pout_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 pout_b pout_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 pout pout_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 pout pout_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cpout pout 0 10f
Vm4 m4 0 {vdd}
Vrst rst 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Xpcount pout m4 rst fb vdd 0 labon_pcount
Xscount pout 0 0 fb rst mc vdd 0 labon_scount

* detector into its pump at code 3 on a bias block of its own, the other outputs into diodes
Vm vddp vdd 0
Xdut ref fb up upb dn dnb wu wd vddp 0 labon_pfd
Xbias vdd ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
XDring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDdiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDtap ib_tap ib_tap 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcp up upb dn dnb vdd vdd 0 0 0 0 vdd 0 ib_cp vcp vdd 0 labon_cp
Vcp vcp 0 0.85

* Plain Newton never reaches the bias block's operating point, so each run starts in gmin
* stepping rather than after a hundred wasted iterations.
* The step follows the truncation error, held tight by trtol=1, with 50 ps at most.
.options noopiter trtol=1 klu bypass=1

.control
set num_threads=1

* made here, so that they outlive each run's plot
let vd = @vdd[dc]
let vh = vd / 2
let lo = vd * 0.2
let hi = vd * 0.8
let n = 0
let from = 0
let delay = 0
let lock_delay = 0
let ref_lead2_ns = 0
let tries = 0
let lock_skew_ps = 0

* fb's second edge comes four pout periods after its first, near 43.5 ns. The reference's third
* edge is set 2 ns ahead of it from a guess of the buffer's delay, and that run's edges place the
* lock run exactly; the other leads are then set from the lock run's reference.

* 2 ns reference lead: UP width and flags
let delay = 0.95e-9
alter @vref[pulse] = [ 0 $&vd $&delay 200p 200p 9.8n 20n ]
tran 5p 48.5n 0 50p
let n = length(time) - 1
meas tran tf when v(fb)=$&vh rise=2
let from = tf - 3e-9
meas tran tr when v(ref)=$&vh rise=1 td=$&from
let ref_lead2_ns = (tf - tr) * 1e9
let lock_delay = delay + tf - tr
meas tran b1 when v(up)=$&vh rise=1 td=$&from
meas tran b2 when v(up)=$&vh fall=1 td=$&from
let up_ns = (b2 - b1) * 1e9
let win_up_ref2 = v(wu)[n] gt vh
let win_dn_ref2 = v(wd)[n] gt vh
echo "ref_lead2_ns = $&ref_lead2_ns"
echo "up_ns = $&up_ns"
echo "win_up_ref2 = $&win_up_ref2"
echo "win_dn_ref2 = $&win_dn_ref2"

* Lock: ref and fb cross mid-rail together at the detector. The net charge is a small difference
* of large UP and DN integrals and the edges are read between time points, so this run alone
* takes reltol=1e-4; the default moved the edges by 2 ps and doubles the bench's CPU time when
* every run takes it.
option reltol=1e-4
let tries = 0
let lock_skew_ps = 2
while abs(lock_skew_ps) gt 1
  if tries ge 3
    echo "pfd: the lock run's edges are still $&lock_skew_ps ps apart at the detector, so no lock figure is printed"
    quit
  end
  alter @vref[pulse] = [ 0 $&vd $&lock_delay 200p 200p 9.8n 20n ]
  tran 5p 48.5n 0 50p
  meas tran tf when v(fb)=$&vh rise=2
  meas tran tr when v(ref)=$&vh rise=1 td=$&from
  let lock_skew_ps = (tf - tr) * 1e12
  let lock_delay = lock_delay + tf - tr
  let tries = tries + 1
end
let lock_delay = lock_delay - tf + tr
let n = length(time) - 1

* overlap of UP and DN, the UP width and the complements' skew
meas tran ur when v(up)=$&vh rise=1 td=$&from
meas tran uf when v(up)=$&vh fall=1 td=$&from
meas tran dr when v(dn)=$&vh rise=1 td=$&from
meas tran df when v(dn)=$&vh fall=1 td=$&from
meas tran s1 when v(upb)=$&vh fall=1 td=$&from
meas tran s2 when v(upb)=$&vh rise=1 td=$&from
meas tran s3 when v(dnb)=$&vh fall=1 td=$&from
meas tran s4 when v(dnb)=$&vh rise=1 td=$&from
let later = ur
if dr gt ur
  let later = dr
end
let earlier = uf
if df lt uf
  let earlier = df
end
let reset_ps = (earlier - later) * 1e12
let up_width_ps = (uf - ur) * 1e12
let skews = vector(4)
let skews[0] = s1 - ur
let skews[1] = s2 - uf
let skews[2] = s3 - dr
let skews[3] = s4 - df
let skew_max_ps = vecmax(abs(skews)) * 1e12

* edges at the detector's inputs
meas tran r20 when v(ref)=$&lo rise=1 td=$&from
meas tran r80 when v(ref)=$&hi rise=1 td=$&from
meas tran f20 when v(fb)=$&lo rise=1 td=$&from
meas tran f80 when v(fb)=$&hi rise=1 td=$&from
let ref_edge_ps = (r80 - r20) * 1e12
let fb_edge_ps = (f80 - f20) * 1e12
let edge_gap_ps = fb_edge_ps - ref_edge_ps

* flags, one cycle's net charge into vcp and the detector's supply
let win_up_lock = v(wu)[n] gt vh
let win_dn_lock = v(wd)[n] gt vh
let qfrom = tf - 15.5e-9
let qto = tf + 4.5e-9
meas tran q0 integ i(vcp) from=$&qfrom to=$&qto
let net_lock_fc = q0 * 1e15
meas tran ipfd avg i(vm) from=$&qfrom to=$&qto
let pfd_uw = -ipfd * vd * 1e6
echo "lock_skew_ps = $&lock_skew_ps"
echo "reset_ps = $&reset_ps"
echo "up_width_ps = $&up_width_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "ref_edge_ps = $&ref_edge_ps"
echo "fb_edge_ps = $&fb_edge_ps"
echo "edge_gap_ps = $&edge_gap_ps"
echo "win_up_lock = $&win_up_lock"
echo "win_dn_lock = $&win_dn_lock"
echo "net_lock_fc = $&net_lock_fc"
echo "pfd_uw = $&pfd_uw"

* 2 ns fb lead: DN width and flags
option reltol=1e-3
let delay = lock_delay + 2e-9
alter @vref[pulse] = [ 0 $&vd $&delay 200p 200p 9.8n 20n ]
tran 5p 48.5n 0 50p
let n = length(time) - 1
meas tran c1 when v(dn)=$&vh rise=1 td=$&from
meas tran c2 when v(dn)=$&vh fall=1 td=$&from
let dn_ns = (c2 - c1) * 1e9
let win_up_fb2 = v(wu)[n] gt vh
let win_dn_fb2 = v(wd)[n] gt vh
echo "dn_ns = $&dn_ns"
echo "win_up_fb2 = $&win_up_fb2"
echo "win_dn_fb2 = $&win_dn_fb2"

* 0.3 ns leads: flags
let delay = lock_delay - 0.3e-9
alter @vref[pulse] = [ 0 $&vd $&delay 200p 200p 9.8n 20n ]
tran 5p 48.5n 0 50p
let n = length(time) - 1
let win_up_ref03 = v(wu)[n] gt vh
let win_dn_ref03 = v(wd)[n] gt vh
echo "win_up_ref03 = $&win_up_ref03"
echo "win_dn_ref03 = $&win_dn_ref03"

let delay = lock_delay + 0.3e-9
alter @vref[pulse] = [ 0 $&vd $&delay 200p 200p 9.8n 20n ]
tran 5p 48.5n 0 50p
let n = length(time) - 1
let win_up_fb03 = v(wu)[n] gt vh
let win_dn_fb03 = v(wd)[n] gt vh
echo "win_up_fb03 = $&win_up_fb03"
echo "win_dn_fb03 = $&win_dn_fb03"

* CPU and wall seconds of this run, from ps; the shell that runs the backquotes is a child of ngspice
echo cpu_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o cputimes= -p`
echo elapsed_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o etimes= -p`
.endc
.end
