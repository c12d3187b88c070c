labon_ring drift bench: a band chosen at one temperature and supply, frozen, against all others

.param vc=0.85 bit0=0 bit1=0 bit2=0 vsup={vdd}

Vdd vdd 0 {vsup}
Vctrl vctrl 0 {vc}
Vb0 b0 0 {bit0*vsup}
Vb1 b1 0 {bit1*vsup}
Vb2 b2 0 {bit2*vsup}

* bias, with the pump's output parked on a resistor
Ven en 0 {vsup}
Xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
Rcp ib_cp 0 50k

Xring vctrl b0 b1 b2 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd 0 labon_ring

* tap loads as in the loop, trim at mid code
Xbufi op0 on0 0 0 0 0 0 vdd ib_bufi clk_i vdd 0 labon_outbuf
Xbufq op2 on2 0 0 0 0 0 vdd ib_bufq clk_q vdd 0 labon_outbuf
Xbufd op1 on1 0 0 0 0 0 vdd ib_div ck vdd 0 labon_outbuf
Xtap op3 on3 ib_tap vdd 0 labon_tapload
Cclki clk_i 0 100f
Cclkq clk_q 0 100f
Cck ck 0 10f

.options method=trap
.ic v(op0)={vsup-0.35} v(on0)={vsup-0.6}

* The die calibrates once, at whatever temperature and supply it starts in, and must then hold
* its target at every other. So this bench steps temperature and supply itself, inside the
* corner's process and passives, over the four ends of the ranges. The corner's own point is one
* of them or lies inside them. A fifth point at 27 C and 1.8 V is run at vmid only, as the
* reference of the ring's own drift.
.control
set num_threads=1

* compose would read "0 -40" as one expression, so the lists are set element by element
let temps = vector(5)
let temps[0] = -40
let temps[1] = 125
let temps[2] = -40
let temps[3] = 125
let temps[4] = 27
let supplies = vector(5)
let supplies[0] = 1.71
let supplies[1] = 1.71
let supplies[2] = 1.89
let supplies[3] = 1.89
let supplies[4] = 1.8
let vlist = vector(3)
let vlist[0] = 0.45
let vlist[1] = 0.85
let vlist[2] = 1.25

* frequency by condition, band and vctrl; 0 means not run
let fmhz = vector(120) * 0
let failed = 0

* first pass: every band at vmid at each condition; second pass: window ends of the bands chosen
let jobc = vector(64)
let jobk = vector(64)
let jobj = vector(64)
let njobs = 0
let c = 0
while c < 5
  let k = 0
  while k < 8
    let jobc[njobs] = c
    let jobk[njobs] = k
    let jobj[njobs] = 1
    let njobs = njobs + 1
    let k = k + 1
  end
  let c = c + 1
end

compose targets values 600 650 700 750 800
let pass = 0
while pass < 2
  let job = 0
  while job < njobs
    let c = jobc[job]
    let k = jobk[job]
    let j = jobj[job]
    let tnow = temps[c]
    let snow = supplies[c]
    let vrun = vlist[j]
    let bb0 = k - 2*floor(k/2)
    let bb1 = floor(k/2) - 2*floor(k/4)
    let bb2 = floor(k/4)
    alterparam bit0 = $&bb0
    alterparam bit1 = $&bb1
    alterparam bit2 = $&bb2
    alterparam vsup = $&snow
    alterparam vc = $&vrun
    reset
    option temp = $&tnow
    tran 20p 24n 0 20p
    let vd = v(op0) - v(on0)
    let tgo = -1
    let t1 = -1
    let t5 = -1
    meas tran tgo when vd=0.4 rise=1
    if tgo > 0
* Four periods are timed from 5 ns after the swing first reaches 0.4 V. The slowest band at ss
* and -40 C read at most 0.45 % slower from there than from 20 ns, and 24 ns covers its four periods.
      let tfrom = tgo + 5e-9
      meas tran t1 when vd=0 rise=1 from=$&tfrom
      meas tran t5 when vd=0 rise=5 from=$&tfrom
    end
    if t5 > t1
      if t1 > 0
        let fmhz[24*c+3*k+j] = 4e-6/(t5 - t1)
      else
        let failed = failed + 1
        echo "drift: no oscillation at condition $&c band $&k vctrl $&vrun"
      end
    else
      let failed = failed + 1
      echo "drift: no oscillation at condition $&c band $&k vctrl $&vrun"
    end
    destroy all
    let job = job + 1
  end

* the search keeps the band whose vmid frequency is nearest the target
  if pass < 1
    let need = vector(8) * 0
    let t = 0
    while t < 5
      let c = 0
      while c < 4
        let best = 0
        let k = 1
        while k < 8
          if abs(fmhz[24*c+3*k+1] - targets[t]) < abs(fmhz[24*c+3*best+1] - targets[t])
            let best = k
          end
          let k = k + 1
        end
        let need[best] = 1
        let c = c + 1
      end
      let t = t + 1
    end
    let njobs = 0
    let k = 0
    while k < 8
      if need[k] > 0
        let d = 0
        while d < 4
          let jobc[njobs] = d
          let jobk[njobs] = k
          let jobj[njobs] = 0
          let jobc[njobs+1] = d
          let jobk[njobs+1] = k
          let jobj[njobs+1] = 2
          let njobs = njobs + 2
          let d = d + 1
        end
      end
      let k = k + 1
    end
    if failed > 0
      let njobs = 0
    end
  end
  let pass = pass + 1
end

if failed > 0
  echo "drift: $&failed runs did not oscillate, no figures"
else
* the ring's own drift at vmid against 27 C and 1.8 V, every band
  let ring_drift = 0
  let drift_band = 0
  let drift_at = 0
  let k = 0
  while k < 8
    let c = 0
    while c < 4
      let dev = 100*abs(fmhz[24*c+3*k+1]/fmhz[96+3*k+1] - 1)
      if dev > ring_drift
        let ring_drift = dev
        let drift_band = k
        let drift_at = c
      end
      let c = c + 1
    end
    let k = k + 1
  end

* for each target and starting condition, the chosen band's reach left at every other
  let worst = 1e9
  let t = 0
  while t < 5
    let target = targets[t]
    let c = 0
    while c < 4
      let best = 0
      let k = 1
      while k < 8
        if abs(fmhz[24*c+3*k+1] - target) < abs(fmhz[24*c+3*best+1] - target)
          let best = k
        end
        let k = k + 1
      end
      let d = 0
      while d < 4
        let reach_up = 100*(fmhz[24*d+3*best+2] - target)/target
        let reach_down = 100*(target - fmhz[24*d+3*best])/target
        if reach_up < worst
          let worst = reach_up
          let at_target = target
          let at_band = best
          let at_from = c
          let at_to = d
          let at_end = 1.25
        end
        if reach_down < worst
          let worst = reach_down
          let at_target = target
          let at_band = best
          let at_from = c
          let at_to = d
          let at_end = 0.45
        end
        let d = d + 1
      end
      let c = c + 1
    end
    let t = t + 1
  end
  let from_temp = temps[at_from]
  let from_vdd = supplies[at_from]
  let to_temp = temps[at_to]
  let to_vdd = supplies[at_to]
  echo "drift: least margin at $&at_target MHz in band $&at_band, chosen at $&from_temp C and $&from_vdd V, vctrl $&at_end V at $&to_temp C and $&to_vdd V"
  let drift_temp = temps[drift_at]
  let drift_vdd = supplies[drift_at]
  echo "drift: the ring's own drift is largest in band $&drift_band at $&drift_temp C and $&drift_vdd V"
  echo "ring_drift_pct = $&ring_drift"
  echo "drift_margin_pct = $&worst"
end
.endc

.end
