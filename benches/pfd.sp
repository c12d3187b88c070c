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

* one detector, with fb edges at ref edges plus the lead (lead > 0: ref leads) set per run
Vr sr 0 pulse({vdd} 0 5n 60p 60p 10n 20n)
Vf sf 0 pulse({vdd} 0 5n 60p 60p 6n 20n)
Xr sr ref vdd clkdrv
Xf sf fb vdd clkdrv
Vm vddp vdd 0
Xdut ref fb up upb dn dnb wu wd vddp 0 labon_pfd
Xload up upb dn dnb vdd vcp vdum pumpload
Vcp vcp 0 0.85
Vdum vdum 0 0.85

* Two reference cycles are enough: everything is measured on the second edge, and the
* flags are read before the third.
* The step follows the truncation error, held tight by trtol=1, with 50 ps at most between
* edges. KLU and device bypass take another 45 % off.
* The eight leads run one after another on one detector. Eight copies side by side share one
* time grid, so each copy was stepped through every other copy's edges too.
* The net charge figures are small differences of large UP and DN integrals. With the default
* reltol they wander by up to 5 ps from a run capped at 2 ps, and reltol=1e-4 holds them to 1.5 ps.
.options trtol=1 klu bypass=1 reltol=1e-4

.control
set num_threads=1

* made here, so that they outlive each run's plot
let vd = 0
let vh = 0
let n = 0

* lock: overlap, complement skew, flags, net charge and supply
tran 5p 44n 0 50p
let vd = v(vdd)[0]
let vh = vd/2
let n = length(time) - 1
meas tran a1 when v(up)=$&vh rise=2
meas tran a2 when v(up)=$&vh fall=2
meas tran s1 when v(upb)=$&vh fall=2
meas tran s2 when v(upb)=$&vh rise=2
meas tran s3 when v(dn)=$&vh rise=2
meas tran s4 when v(dnb)=$&vh fall=2
meas tran s5 when v(dn)=$&vh fall=2
meas tran s6 when v(dnb)=$&vh rise=2
let reset_ps = (a2 - a1) * 1e12
let skew = vector(4)
let skew[0] = s1 - a1
let skew[1] = s2 - a2
let skew[2] = s4 - s3
let skew[3] = s6 - s5
let skew_max_ps = vecmax(abs(skew)) * 1e12
let win_up_lock = v(wu)[n] gt vh
let win_dn_lock = v(wd)[n] gt vh
meas tran q0 integ i(vcp) from=24n to=44n
let net_lock_ps = q0 / 70e-6 * 1e12
meas tran ipfd avg i(vm) from=24n to=44n
let pfd_uw = -ipfd * vd * 1e6
echo "reset_ps = $&reset_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "win_up_lock = $&win_up_lock"
echo "win_dn_lock = $&win_dn_lock"
echo "net_lock_ps = $&net_lock_ps"
echo "pfd_uw = $&pfd_uw"

* 2 ns leads: UP and DN widths and flags
alter @vf[pulse] = [ $&vd 0 7n 60p 60p 6n 20n ]
tran 5p 44n 0 50p
let n = length(time) - 1
meas tran b1 when v(up)=$&vh rise=2
meas tran b2 when v(up)=$&vh fall=2
let up_ns = (b2 - b1) * 1e9
let win_up_ref2 = v(wu)[n] gt vh
let win_dn_ref2 = v(wd)[n] gt vh
echo "up_ns = $&up_ns"
echo "win_up_ref2 = $&win_up_ref2"
echo "win_dn_ref2 = $&win_dn_ref2"

alter @vf[pulse] = [ $&vd 0 3n 60p 60p 6n 20n ]
tran 5p 44n 0 50p
let n = length(time) - 1
meas tran c1 when v(dn)=$&vh rise=2
meas tran c2 when v(dn)=$&vh fall=2
let dn_ns = (c2 - c1) * 1e9
let win_up_fb2 = v(wu)[n] gt vh
let win_dn_fb2 = v(wd)[n] gt vh
echo "dn_ns = $&dn_ns"
echo "win_up_fb2 = $&win_up_fb2"
echo "win_dn_fb2 = $&win_dn_fb2"

* 0.3 ns leads: flags
alter @vf[pulse] = [ $&vd 0 5.3n 60p 60p 6n 20n ]
tran 5p 44n 0 50p
let n = length(time) - 1
let win_up_ref03 = v(wu)[n] gt vh
let win_dn_ref03 = v(wd)[n] gt vh
echo "win_up_ref03 = $&win_up_ref03"
echo "win_dn_ref03 = $&win_dn_ref03"

alter @vf[pulse] = [ $&vd 0 4.7n 60p 60p 6n 20n ]
tran 5p 44n 0 50p
let n = length(time) - 1
let win_up_fb03 = v(wu)[n] gt vh
let win_dn_fb03 = v(wd)[n] gt vh
echo "win_up_fb03 = $&win_up_fb03"
echo "win_dn_fb03 = $&win_dn_fb03"

* small reference leads: net pump charge over one cycle as UP time minus DN time at 70 uA
alter @vf[pulse] = [ $&vd 0 5.02n 60p 60p 6n 20n ]
tran 5p 44n 0 50p
meas tran q20 integ i(vcp) from=24n to=44n
let net_lead20_ps = q20 / 70e-6 * 1e12
echo "net_lead20_ps = $&net_lead20_ps"

alter @vf[pulse] = [ $&vd 0 5.05n 60p 60p 6n 20n ]
tran 5p 44n 0 50p
meas tran q50 integ i(vcp) from=24n to=44n
let net_lead50_ps = q50 / 70e-6 * 1e12
echo "net_lead50_ps = $&net_lead50_ps"

alter @vf[pulse] = [ $&vd 0 5.1n 60p 60p 6n 20n ]
tran 5p 44n 0 50p
meas tran q100 integ i(vcp) from=24n to=44n
let net_lead100_ps = q100 / 70e-6 * 1e12
echo "net_lead100_ps = $&net_lead100_ps"

* CPU and wall seconds of this run, from ps; the shell that runs the backquotes is a child of ngspice
echo cpu_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o cputimes= -p`
echo elapsed_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o etimes= -p`
.endc
.end
