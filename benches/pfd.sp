labon_pfd bench
.options method=trap
Vdd vdd 0 {vdd}

* clock driver: kit inverter behind 200 ohm
.subckt clkdrv in out vdd
Rs in g 200
XN out g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP out g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw out 0 10f
.ends

* pump stand-in: W=2 switch pairs with 70 uA tails, both drains held at mid-rail
.subckt pumpload up upb dn dnb vdd vcp vdum
XP1 vcp upb sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 vdum up sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 vcp dn sn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 vdum dnb sn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iup vdd sp 70u
Idn sn 0 70u
Csp sp 0 20f
Csn sn 0 20f
.ends

* one detector with fb edges at ref edges plus lead (lead > 0: ref leads)
.subckt pfdcase vdd lead=0
Vr sr 0 pulse({vdd} 0 5n 60p 60p 10n 20n)
Vf sf 0 pulse({vdd} 0 {5n+lead} 60p 60p 6n 20n)
Xr sr ref vdd clkdrv
Xf sf fb vdd clkdrv
Vm vddp vdd 0
Xdut ref fb up upb dn dnb wu wd vddp 0 labon_pfd
Xload up upb dn dnb vdd vcp vdum pumpload
Vcp vcp 0 0.85
Vdum vdum 0 0.85
.ends

Xlock vdd pfdcase lead=0
Xr2 vdd pfdcase lead=2n
Xf2 vdd pfdcase lead=-2n
Xr03 vdd pfdcase lead=0.3n
Xf03 vdd pfdcase lead=-0.3n
Xr20p vdd pfdcase lead=20p
Xr50p vdd pfdcase lead=50p
Xr100p vdd pfdcase lead=100p

* Two reference cycles are enough: everything is measured on the second edge, and the
* flags are read before the third.
* The step follows the truncation error, held tight by trtol=1, with 100 ps at most between
* edges; a fixed 10 ps cap gave the same overlap within a picosecond at twice the time.
* KLU and device bypass take another 45 % off, and move no edge by more than half a picosecond.
.options trtol=1 klu bypass=1
.tran 5p 44n 0 100p

.control
set num_threads=1
run
let vh = v(vdd)[0]/2
let n = length(time) - 1

* overlap in lock, widths for 2 ns leads
meas tran a1 when v(xlock.up)=$&vh rise=2
meas tran a2 when v(xlock.up)=$&vh fall=2
meas tran b1 when v(xr2.up)=$&vh rise=2
meas tran b2 when v(xr2.up)=$&vh fall=2
meas tran c1 when v(xf2.dn)=$&vh rise=2
meas tran c2 when v(xf2.dn)=$&vh fall=2
let reset_ps = (a2 - a1) * 1e12
let up_ns = (b2 - b1) * 1e9
let dn_ns = (c2 - c1) * 1e9

* complement skew on the pump inputs, rising and falling UP and DN in lock
meas tran s1 when v(xlock.upb)=$&vh fall=2
meas tran s2 when v(xlock.upb)=$&vh rise=2
meas tran s3 when v(xlock.dn)=$&vh rise=2
meas tran s4 when v(xlock.dnb)=$&vh fall=2
meas tran s5 when v(xlock.dn)=$&vh fall=2
meas tran s6 when v(xlock.dnb)=$&vh rise=2
let skew = vector(4)
let skew[0] = s1 - a1
let skew[1] = s2 - a2
let skew[2] = s4 - s3
let skew[3] = s6 - s5
let skew_max_ps = vecmax(abs(skew)) * 1e12

* window flags, read at the end
let win_up_lock = v(xlock.wu)[n] gt vh
let win_dn_lock = v(xlock.wd)[n] gt vh
let win_up_ref2 = v(xr2.wu)[n] gt vh
let win_dn_ref2 = v(xr2.wd)[n] gt vh
let win_up_fb2 = v(xf2.wu)[n] gt vh
let win_dn_fb2 = v(xf2.wd)[n] gt vh
let win_up_ref03 = v(xr03.wu)[n] gt vh
let win_dn_ref03 = v(xr03.wd)[n] gt vh
let win_up_fb03 = v(xf03.wu)[n] gt vh
let win_dn_fb03 = v(xf03.wd)[n] gt vh

* net pump charge over one cycle as UP time minus DN time at 70 uA
meas tran q0 integ i(v.xlock.vcp) from=24n to=44n
meas tran q20 integ i(v.xr20p.vcp) from=24n to=44n
meas tran q50 integ i(v.xr50p.vcp) from=24n to=44n
meas tran q100 integ i(v.xr100p.vcp) from=24n to=44n
let net_lock_ps = q0 / 70e-6 * 1e12
let net_lead20_ps = q20 / 70e-6 * 1e12
let net_lead50_ps = q50 / 70e-6 * 1e12
let net_lead100_ps = q100 / 70e-6 * 1e12

* detector supply in lock
meas tran ipfd avg i(v.xlock.vm) from=24n to=44n
let pfd_uw = -ipfd * v(vdd)[0] * 1e6

echo "reset_ps = $&reset_ps"
echo "up_ns = $&up_ns"
echo "dn_ns = $&dn_ns"
echo "skew_max_ps = $&skew_max_ps"
echo "win_up_lock = $&win_up_lock"
echo "win_dn_lock = $&win_dn_lock"
echo "win_up_ref2 = $&win_up_ref2"
echo "win_dn_ref2 = $&win_dn_ref2"
echo "win_up_fb2 = $&win_up_fb2"
echo "win_dn_fb2 = $&win_dn_fb2"
echo "win_up_ref03 = $&win_up_ref03"
echo "win_dn_ref03 = $&win_dn_ref03"
echo "win_up_fb03 = $&win_up_fb03"
echo "win_dn_fb03 = $&win_dn_fb03"
echo "net_lock_ps = $&net_lock_ps"
echo "net_lead20_ps = $&net_lead20_ps"
echo "net_lead50_ps = $&net_lead50_ps"
echo "net_lead100_ps = $&net_lead100_ps"
echo "pfd_uw = $&pfd_uw"

* CPU and wall seconds of this run, from ps; the shell that runs the backquotes is a child of ngspice
echo cpu_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o cputimes= -p`
echo elapsed_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o etimes= -p`
.endc
.end
