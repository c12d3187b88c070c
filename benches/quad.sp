labon_ring quadrature bench: tap 0 to tap 2 spacing at 600 and 800 MHz, every tap loaded as in the loop

.param vc=0.85 bit0=0 bit1=0 bit2=0

Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vc}
Vb0 b0 0 {bit0*vdd}
Vb1 b1 0 {bit1*vdd}
Vb2 b2 0 {bit2*vdd}

* bias, with the pump's output parked on a resistor
Ven en 0 {vdd}
Xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
Rcp ib_cp 0 50k

Xring vctrl b0 b1 b2 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd 0 labon_ring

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

* The balanced DC point is a solution that ngspice can sit on for good, so each run
* starts from an operating point with tap 0 held apart.
.ic v(op0)={vdd-0.35} v(on0)={vdd-0.6}

.control
set num_threads=1

* search settings
let vlo = 0.45
let vhi = 1.25
let vmid = 0.85
let gain0 = 0.5
let tol = 0.015
let tstart = 1e-9
let settle = 3
* the averages after each run are written out for five cycles
let ncyc = 5
let maxruns = 6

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
let t0 = vector(8)
let u0 = vector(8)
let sp = vector(10)

* loop scalars live in the constant plot, so destroy all keeps them
let i = 0
let k = 0
let kk = 0
let ft = 0
let per = 0
let tfrom = 0
let tend = 0
let tmax = 0
let slack = 0
let band = 2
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

let i = 0
while i < 2
  let ft = ftarget[i]
  let gain = gain0
  let vlast = -1
  let flast = -1
  let runs = 0
  let slack = 1.12
  if i = 0
    let band = 2
    let vrun = vmid
    let slack = 1.4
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
    let bb0 = band - 2*floor(band/2)
    let bb1 = floor(band/2) - 2*floor(band/4)
    let bb2 = floor(band/4)
    alterparam bit0 = $&bb0
    alterparam bit1 = $&bb1
    alterparam bit2 = $&bb2
    alterparam vc = $&vrun
    let per = 1/ft
    let tfrom = tstart + settle*per*slack
    let tend = tfrom + (ncyc + 2)*per*slack
    let tmax = per/64
    reset
    tran $&tmax $&tend 0 $&tmax
    let runs = runs + 1
    let total = total + 1

* differential crossings of tap 0 and the tap 2 crossing after each
* Rising and falling crossings are averaged, so that a tap's differential offset,
* which moves the two the opposite way, drops out. Both are printed apart as well.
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
    let sprnow = (sp[0] + sp[2] + sp[4] + sp[6] + sp[8])/5
    let spfnow = (sp[1] + sp[3] + sp[5] + sp[7] + sp[9])/5
    let spfirst = (sp[0] + sp[1] + sp[2] + sp[3])/4
    let splast = (sp[6] + sp[7] + sp[8] + sp[9])/4
    destroy all
    echo "quad search $&total: target $&ft band $&band vctrl $&vrun f $&fnow spacing $&spnow"

    if abs(fnow/ft - 1) < tol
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
      let slack = 1.12
    end
  end
  let i = i + 1
end

* Spacing is printed only where both searches reached their targets and the first and
* last two cycles of the window agree within 0.5 degrees.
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
.endc

.end
