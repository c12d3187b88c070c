labon_ring quadrature bench: tap 0 to tap 2 spacing at 600 and 800 MHz, every tap loaded as in the loop

Vdd vdd 0 {vdd}
Vctrl vctrl 0 0.85
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0

* bias, with the pump's output parked on a resistor
Ven en 0 {vdd}
Xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
Rcp ib_cp 0 50k

* bias_fast low, as the logic holds it from the search on; the operating point has charged the
* ring's bias filter
Xring vctrl b0 b1 b2 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd 0 0 labon_ring

* I and Q buffers at mid trim code, each into 100 fF
Xbufi op0 on0 0 0 0 0 0 vdd ib_bufi clk_i vdd 0 labon_outbuf
Xbufq op2 on2 0 0 0 0 0 vdd ib_bufq clk_q vdd 0 labon_outbuf
Cclki clk_i 0 100f
Cclkq clk_q 0 100f

* divider buffer into the prescaler, dividing by 4 with its reset low; pout carries the two counters' clock inputs
Xbufd op1 on1 0 0 0 0 0 vdd ib_div ck vdd 0 labon_outbuf
Xpresc ck 0 0 pout vdd 0 labon_presc45
Cpout pout 0 15f

Xtap op3 on3 ib_tap vdd 0 labon_tapload

.options method=trap

* The balanced DC point is a solution that ngspice can sit on for good, so the run
* starts from an operating point with tap 0 held apart.
.ic v(op0)={vdd-0.35} v(on0)={vdd-0.6}

.control
set num_threads=1
save op0 on0 op2 on2

* KLU takes some 12 % less CPU than the default solver on this netlist
option klu

* search settings
let vlo = 0.45
let vhi = 1.25
let vmid = 0.85
let gain0 = 0.5
let tol = 0.015
let maxruns = 6

* The whole search is one transient: each setting is altered in and the run resumed, so
* the ring starts only once. The ring follows vctrl and the band bits within a period, so
* each setting settles for one period of the target and one more period gives its
* frequency; the run goes on until that period is in, whatever the frequency. On a hit the
* window runs on to two periods for the spacing: the mean of the rising and falling spacing
* holds to 0.01 degrees from one period to the next, and the two periods are compared to
* see that it has settled.
* From the start the frequency still creeps for some 10 ns (0.6 % at 5 ns, 0.5 % at 7 ns),
* so the first setting is measured from 7 ns.
let tfirst = 7e-9
* A bit that falls leaves its plate to charge to the tap's mean through the hold PMOS (about
* 1.4 ns for the bit-2 plate), so a new band settles 6 ns more before it is timed.
let plate = 6e-9
let settle = 1
let fcyc = 1
let ncyc = 2
let tmax = 1/(64*800e6)

* targets, 800 MHz first so that 600 MHz starts from its band estimate
let ftarget = vector(2)
let ftarget[0] = 800e6
let ftarget[1] = 600e6
let spacing = vector(2)
let spread = vector(2)
let sprise = vector(2)
let spfall = vector(2)
let fgot = vector(2)
let bgot = vector(2)
let vgot = vector(2)
let found = 0*vector(2)
let t0 = vector(ncyc + 1)
let u0 = vector(ncyc + 1)
let sp = vector(2*ncyc)

* loop scalars live in the constant plot, so every step sees them
let vh = 0
let i = 0
let k = 0
let kk = 0
let ft = 0
let per = 0
let tnow = 0
let tfrom = 0
let tend = 0
let n = 0
let got = 0
let tries = 0
let started = 0
let band = 2
let bandprev = 2
let vrun = 0.85
let gain = 0.5
let vlast = -1
let flast = -1
let fnow = -1
let kband = 0
let bnew = 0
let runs = 0
let total = 0
let bb0 = 0
let bb1 = 0
let bb2 = 0
let spnow = 0
let sprnow = 0
let spfnow = 0
let spfirst = 0
let splast = 0
let move = 0
let vnext = 0
let both = 0
let hit = 0

let vh = @vdd[dc]

let i = 0
while i < 2
  let ft = ftarget[i]
  let gain = gain0
  let vlast = -1
  let flast = -1
  let runs = 0
  if i = 0
    let band = 2
    let vrun = vmid
  else
* band from f proportional to 1/(7 + code) at vmid, scaled by the 800 MHz result
    let bnew = floor(kband/ft - 7 + 0.5)
    let band = bnew
    if band > 7
      let band = 7
    end
    if band < 0
      let band = 0
    end
    let vrun = vmid + ln(ft*(7 + band)/kband)/gain0
  end

  while runs < maxruns
    if vrun < vlo
      let vrun = vlo
    end
    if vrun > vhi
      let vrun = vhi
    end
    let bb0 = vh*(band - 2*floor(band/2))
    let bb1 = vh*(floor(band/2) - 2*floor(band/4))
    let bb2 = vh*floor(band/4)
    alter vb0 dc = $&bb0
    alter vb1 dc = $&bb1
    alter vb2 dc = $&bb2
    alter vctrl dc = $&vrun
    let per = 1/ft

* frequency from fcyc periods after the settling; the rising crossings of tap 0 are
* counted on the saved points, and a ring slower than the target gets more time, up to
* eight target periods. A crossing counts only with both its points after tfrom, since
* meas skips one that it places before tfrom.
    let tfrom = tnow + settle*per
    if band <> bandprev
      let tfrom = tfrom + plate
    end
    let bandprev = band
    if started = 0
      let tfrom = tfirst
    end
    let tend = tfrom + (fcyc + 1)*per
    let got = 0
    let tries = 0
    while got < fcyc + 1
      stop when time > $&tend
      if started = 0
        tran $&tmax 1u 0 $&tmax
        let started = 1
      else
        resume
      end
      delete all
      let vd0 = v(op0) - v(on0)
      let n = length(vd0)
      let up = (vd0[1,n-1] gt 0)*(vd0[0,n-2] le 0)*(time[0,n-2] gt tfrom)
      let got = mean(up)*length(up)
      let tend = tend + per
      let tries = tries + 1
      if tries > 8
        let got = fcyc + 1
      end
    end
    let runs = runs + 1
    let total = total + 1
    let k = 0
    while k < fcyc + 1
      let kk = k + 1
      meas tran tr0 when vd0=0 rise=$&kk from=$&tfrom
      let t0[k] = tr0
      let k = k + 1
    end
    let fnow = fcyc/(t0[fcyc] - t0[0])
    let hit = 0
    if abs(fnow/ft - 1) < tol
      let hit = 1
    end

* on a hit the same window is carried on to ncyc periods for the spacing
* Rising and falling crossings are averaged, so that a tap's differential offset,
* which moves the two the opposite way, drops out. Both are printed apart as well.
    if hit = 1
      let tend = tfrom + (ncyc + 1.3)/fnow
      if tend > time[length(time) - 1]
        stop when time > $&tend
        resume
        delete all
      end
      let vd0 = v(op0) - v(on0)
      let vd2 = v(op2) - v(on2)
      let k = 0
      while k < ncyc + 1
        let kk = k + 1
        meas tran tr0 when vd0=0 rise=$&kk from=$&tfrom
        meas tran tf0 when vd0=0 fall=$&kk from=$&tfrom
        let t0[k] = tr0
        let u0[k] = tf0
        let k = k + 1
      end
      let k = 0
      while k < ncyc
        let kk = t0[k]
        meas tran tr2 when vd2=0 rise=1 from=$&kk
        let sp[2*k] = 360*(tr2 - t0[k])/(t0[k+1] - t0[k])
        let kk = u0[k]
        meas tran tf2 when vd2=0 fall=1 from=$&kk
        let sp[2*k+1] = 360*(tf2 - u0[k])/(u0[k+1] - u0[k])
        let k = k + 1
      end
      let fnow = ncyc/(t0[ncyc] - t0[0])
      let spnow = mean(sp)
      let sprnow = 0
      let spfnow = 0
      let k = 0
      while k < ncyc
        let sprnow = sprnow + sp[2*k]/ncyc
        let spfnow = spfnow + sp[2*k+1]/ncyc
        let k = k + 1
      end
      let spfirst = (sp[0] + sp[1])/2
      let splast = (sp[2*ncyc-2] + sp[2*ncyc-1])/2
      echo "quad search $&total: target $&ft band $&band vctrl $&vrun f $&fnow spacing $&spnow"
    else
      echo "quad search $&total: target $&ft band $&band vctrl $&vrun f $&fnow"
    end
    let tnow = time[length(time) - 1]

    if hit = 1
      let found[i] = 1
      let spacing[i] = spnow
      let spread[i] = abs(splast - spfirst)
      let sprise[i] = sprnow
      let spfall[i] = spfnow
      let fgot[i] = fnow
      let bgot[i] = band
      let vgot[i] = vrun
      let kband = fnow*(7 + band)/exp(gain*(vrun - vmid))
      let runs = maxruns
    else
      if vlast > 0
        if abs(vrun - vlast) > 0.005
          let gain = ln(fnow/flast)/(vrun - vlast)
        end
      end
      if gain < 0.1
        let gain = gain0
      end
      let kband = fnow*(7 + band)/exp(gain*(vrun - vmid))
      let bnew = floor(kband/ft - 7 + 0.5)
      let vlast = vrun
      let flast = fnow
      let vrun = vrun + ln(ft/fnow)/gain

* A new band is taken after a first run that missed by more than half a band
* step, or where the window end is near, because the tuning curve flattens there.
      let move = 0
      if runs = 1
        if abs(ln(ft/fnow)) > 0.06
          let move = 1
        end
      end
      if vrun < vlo + 0.1
        let move = 1
        if bnew = band
          let bnew = band + 1
        end
      end
      if vrun > vhi - 0.1
        let move = 1
        if bnew = band
          let bnew = band - 1
        end
      end
      if bnew > 7
        let bnew = 7
      end
      if bnew < 0
        let bnew = 0
      end
      if move = 1
        if bnew <> band
          let band = bnew
          let vrun = vmid + ln(ft*(7 + band)/kband)/gain
          let vlast = -1
        end
      end

* the same window end twice in the same band: no band holds the target
      let vnext = vrun
      if vnext < vlo
        let vnext = vlo
      end
      if vnext > vhi
        let vnext = vhi
      end
      if abs(vnext - vlast) < 1e-6
        echo "quad search: $&ft out of reach, band $&band at $&vnext V gives $&fnow"
        let runs = maxruns
      end
    end
  end
  let i = i + 1
end

* Spacing is printed only where both searches reached their targets and the first and
* last periods of the window agree within 0.5 degrees.
let both = found[0]*found[1]
if both > 0.5
  if vecmax(spread) < 0.5
    let s800 = spacing[0]
    let s600 = spacing[1]

* the worse of the two targets
    let worst = s800
    if abs(s600 - 90) > abs(s800 - 90)
      let worst = s600
    end
    let f800 = fgot[0]/1e6
    let f600 = fgot[1]/1e6
    let b800 = bgot[0]
    let b600 = bgot[1]
    let v800 = vgot[0]
    let v600 = vgot[1]
    echo "f_800_mhz = $&f800"
    echo "band_800 = $&b800"
    echo "vctrl_800_v = $&v800"
    echo "f_600_mhz = $&f600"
    echo "band_600 = $&b600"
    echo "vctrl_600_v = $&v600"
    let r800 = sprise[0]
    let r600 = sprise[1]
    let l800 = spfall[0]
    let l600 = spfall[1]
    let d800 = spread[0]
    let d600 = spread[1]
    echo "spacing_800_rise_deg = $&r800"
    echo "spacing_800_fall_deg = $&l800"
    echo "spacing_600_rise_deg = $&r600"
    echo "spacing_600_fall_deg = $&l600"
    echo "settle_800_deg = $&d800"
    echo "settle_600_deg = $&d600"
    echo "spacing_800_deg = $&s800"
    echo "spacing_600_deg = $&s600"
    echo "spacing_deg = $&worst"
    echo "runs = $&total"
  else
    echo "quad: spacing still moving across the window, no figure"
  end
else
  echo "quad: search did not reach 600 and 800 MHz within $&maxruns runs each, no figure"
end

* own CPU and elapsed time from /proc (in 10 ms ticks), which ngspice gives only as text:
* the backquotes run a shell, and the shell's parent is this ngspice. ngspice lowercases
* the command, so it holds no capitals.
set own = ( `cut -d" " -f4 /proc/self/stat | xargs -Ipp cut -d" " -f4 /proc/pp/stat | xargs -Ipp cat /proc/pp/stat` )
set up = ( `cat /proc/uptime` )
let cpu = ($own[14] + $own[15])/100
let elapsed = $up[1] - $own[22]/100
echo "cpu_s = $&cpu"
echo "elapsed_s = $&elapsed"
.endc

.end
