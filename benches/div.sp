* div: pulse-swallow divider ratio for N = 12 to 16, first fb edge after reset, prescaler at 1.3 GHz, power

.param fck=800e6 fhi=1.3e9 hion=1
.param m4v=0 a1v=0 a0v=0 nv=12 lag=0

* supplies, the divider alone on vdiv for power
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}
Vhalf half 0 {vdd/2}

* 800 MHz clock, 60 ps edges behind 200 ohm, then a kit inverter pair
Vck ckraw 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/fck-60p} {1/fck})
Rck ckraw cks 200
Xc1p ckn cks vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc1n ckn cks 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc2p ck ckn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xc2n ck ckn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_ck ck 0 5f

* divide-ratio controls
Vm4 m4 0 {m4v*vdd}
Va1 a1 0 {a1v*vdd}
Va0 a0 0 {a0v*vdd}

* reset as the logic drives it at close: raised at 5 ns while the divider runs and
* released one reference cycle later, plus lag to move the release against ck
Vrst rst 0 pwl(0 0 5n 0 5.1n {vdd} {5n+nv/fck+lag} {vdd} {5.1n+nv/fck+lag} 0)

* divider under test, fb into a 10 fF stand-in for the PFD and logic inputs
Xpre ck mc rst pout vdiv 0 labon_presc45
Xpc pout m4 rst fb vdiv 0 labon_pcount
Xsc pout a0 a1 fb rst mc vdiv 0 labon_scount
Cfb fb 0 10f

* second prescaler at 1.3 GHz on its own clock, reset tied low, mc low to 40 ns and high after
* It is measured in the first run and switched off in the others to save time: its supply goes
* to zero, so that bypass skips it, and its clock stretches to a period of seconds, because a
* pulse source forces time steps at its edges even with no swing.
Vddhi vddhi 0 {hion*vdd}
Vhi hiraw 0 pulse(0 {hion*vdd} 0.2n 50p 50p {0.5/fhi-50p+(1-hion)} {1/fhi+2*(1-hion)})
Rhi hiraw his 200
Xh1p hin his vddhi vddhi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xh1n hin his 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xh2p ckhi hin vddhi vddhi sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xh2n ckhi hin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_ckhi ckhi 0 5f
Vmchi mchi 0 pwl(0 0 40n 0 40.1n {hion*vdd})
Xprehi ckhi mchi 0 pouthi vddhi 0 labon_presc45
* pout stand-in: clock inputs of both counters, about 30 fF
Cpouthi pouthi 0 30f

.csparam tclk = {1/fck}
* Bypass skips the devices whose voltages stand still, such as the second prescaler once it is
* off; it takes a sixth off the time and moves the first-edge figures by less than 1e-4 ck.
.options method=trap bypass=1
* The truncation error sets the step at every edge, so the ceiling only paces the flat stretches
* between them. At 40 ps against 20 ps a run takes a third less time, and the first-edge figures
* move by 0.004 ck and the ratios by 1e-3 at most.
.control
set num_threads=1
compose m4s values 0 0 0 0 1
compose a1s values 0 0 1 1 0
compose a0s values 0 1 0 1 0
compose nn values 12 13 14 15 16
let firstok = 1
let offmax = -100
let offmin = 100

* made here, so that they outlive each run's plot
let th = 0
let period = 0
let delay = 0
let offset = 0
let k = 0
while k lt 5
  let m = m4s[k]
  let b1 = a1s[k]
  let b0 = a0s[k]
  let n = nn[k]
  alterparam m4v = $&m
  alterparam a1v = $&b1
  alterparam a0v = $&b0
  alterparam nv = $&n
  alterparam lag = 0
  reset
* up to the fourth fb edge after release, and at N = 16 past the supply window's 110 ns
  let tstop = 12n + 5*n*tclk
  tran 20p $&tstop 0 40p
  let th = v(half)[0]

* ratio from two fb periods against 40 clock periods
  let tck = -1
  let trst = -1
  let tfb = -1
  let tfirst = -1
  let tthird = -1
  let tlastck = -1
  let twide = -1
  meas tran tck trig v(ck) val=$&th rise=20 targ v(ck) val=$&th rise=60
  meas tran trst when v(rst)=$&th fall=1
  meas tran tfirst when v(fb)=$&th rise=1 td=$&trst
  meas tran tfb trig v(fb) val=$&th td=$&trst rise=2 targ v(fb) val=$&th td=$&trst rise=4
  meas tran twide trig v(fb) val=$&th td=$&trst rise=2 targ v(fb) val=$&th td=$&trst fall=2
  if (tck gt 0) and (tfb gt 0)
    let period = tck/40
    let ratio = tfb/2/period
    echo "n$&n = $&ratio"
  else
    echo "n$&n was not measured"
  end
  if (tck gt 0) and (twide gt 0)
    let width = twide/period
    echo "fb_width_ck_n$&n = $&width"
  end

* steady clock-to-fb delay, from the last ck edge before the third fb edge
  meas tran tthird when v(fb)=$&th rise=3 td=$&trst
  if tthird gt 0
    meas tran tlastck when v(ck)=$&th rise=last from=0 to=$&tthird
  end
  let delay = tthird - tlastck
  if (tck gt 0) and (tthird gt 0) and (tlastck gt 0) and (tfirst gt 0) and (trst gt 0)
    let offset = (tfirst - trst - delay)/period - n
    echo "fb_delay_s_n$&n = $&delay"
    echo "first_offset_ck_n$&n = $&offset"
    if offset gt offmax
      let offmax = offset
    end
    if offset lt offmin
      let offmin = offset
    end
  else
    echo "first fb edge for N = $&n was not measured"
    let firstok = 0
  end

* second prescaler, divide by 4 before 40 ns and by 5 after
  if k eq 0
    let thi4 = -1
    let thi5 = -1
    let tckhi = -1
    meas tran thi4 trig v(pouthi) val=$&th rise=3 targ v(pouthi) val=$&th rise=7
    meas tran thi5 trig v(pouthi) val=$&th rise=15 targ v(pouthi) val=$&th rise=19
    meas tran tckhi trig v(ckhi) val=$&th rise=10 targ v(ckhi) val=$&th rise=50
    if (thi4 gt 0) and (thi5 gt 0) and (tckhi gt 0)
      let r4 = thi4/4/(tckhi/40)
      let r5 = thi5/4/(tckhi/40)
      echo "presc_hi_div4 = $&r4"
      echo "presc_hi_div5 = $&r5"
      let fmaxok = (abs(r4-4) lt 0.01) and (abs(r5-5) lt 0.01)
    else
      let fmaxok = 0
    end
    echo "presc_fmax_ok = $&fmaxok"
    alterparam hion = 0
  end

* supply of the three divider blocks at N = 16
  if k eq 4
    let idiv = 1
    meas tran idiv avg i(Vdiv) from=30n to=110n
    if idiv lt 0
      let pwr = -idiv*v(vdiv)[0]*1000
      echo "power_mw = $&pwr"
    else
      echo "power_mw was not measured"
    end
  end

* the same reset released half a clock later, up to the first fb edge
  let lagnow = tclk/2
  alterparam lag = $&lagnow
  reset
  let tstop = 8n + (2*n+1)*tclk
  tran 20p $&tstop 0 40p
  let th = v(half)[0]
  let trst = -1
  let tfirst = -1
  meas tran trst when v(rst)=$&th fall=1
  meas tran tfirst when v(fb)=$&th rise=1 td=$&trst
  if (tfirst gt 0) and (trst gt 0) and (firstok eq 1)
    let offset = (tfirst - trst - delay)/period - n
    echo "first_offset_late_ck_n$&n = $&offset"
    if offset gt offmax
      let offmax = offset
    end
    if offset lt offmin
      let offmin = offset
    end
  else
    echo "first fb edge for N = $&n, late release, was not measured"
    let firstok = 0
  end
  let k = k + 1
end

* first fb edge against N clocks from release, less the steady divider delay
if firstok eq 1
  echo "first_offset_ck = $&offmax"
  echo "first_offset_min_ck = $&offmin"
end

* CPU and wall seconds of this run, from ps; the shell that runs the backquotes is a child of ngspice
echo cpu_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o cputimes= -p`
echo elapsed_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o etimes= -p`
.endc
.end
