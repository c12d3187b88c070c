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
Xbufi op0 on0 0 0 0 0 vdd ib_bufi clk_i vdd 0 labon_outbuf
Xbufq op2 on2 0 0 0 0 vdd ib_bufq clk_q vdd 0 labon_outbuf
Xbufd op1 on1 0 0 0 0 vdd ib_div ck vdd 0 labon_outbuf
Xtap op3 on3 ib_tap vdd 0 labon_tapload
Cclki clk_i 0 100f
Cclkq clk_q 0 100f
Cck ck 0 10f

.options method=trap
.ic v(op0)={vsup-0.35} v(on0)={vsup-0.6}

* The die calibrates once, at whatever temperature and supply it starts in, and must then hold
* its target at every other. So this bench steps temperature and supply itself, inside the
* corner's process and passives, at the corner's own point first and then at the four ends of the ranges.
.control
set num_threads=1
* compose would read "0 -40" as one expression, so the lists are set element by element
let temps = vector(5)
let temps[1] = -40
let temps[2] = 125
let temps[3] = -40
let temps[4] = 125
let supplies = vector(5)
let supplies[1] = 1.71
let supplies[2] = 1.71
let supplies[3] = 1.89
let supplies[4] = 1.89
let vlist = vector(3)
let vlist[0] = 0.45
let vlist[1] = 0.85
let vlist[2] = 1.25
let fmhz = vector(120)
let failed = 0

let c = 0
while c < 5
  let tnow = temps[c]
  let k = 0
  while k < 8
    let bb0 = k - 2*floor(k/2)
    let bb1 = floor(k/2) - 2*floor(k/4)
    let bb2 = floor(k/4)
    alterparam bit0 = $&bb0
    alterparam bit1 = $&bb1
    alterparam bit2 = $&bb2
    if c > 0
      let snow = supplies[c]
      alterparam vsup = $&snow
    end
    let j = 0
    while j < 3
      let vrun = vlist[j]
      alterparam vc = $&vrun
      reset
      if c > 0
        option temp = $&tnow
      end
      tran 20p 36n 0 20p
      let vd = v(op0) - v(on0)
      let tgo = -1
      let t1 = -1
      let t6 = -1
      meas tran tgo when vd=0.4 rise=1
      if tgo > 0
        let tfrom = tgo + 10e-9
        meas tran t1 when vd=0 rise=1 from=$&tfrom
        meas tran t6 when vd=0 rise=6 from=$&tfrom
      end
      if t6 > t1
        if t1 > 0
          let fmhz[24*c+3*k+j] = 5e-6/(t6 - t1)
        else
          let failed = failed + 1
        end
      else
        let failed = failed + 1
      end
      destroy all
      let j = j + 1
    end
    let k = k + 1
  end
  let c = c + 1
end

* for each target: the band whose vmid frequency is nearest at condition c, then its reach at every d
if failed > 0
  echo "drift: $&failed runs did not oscillate, no figures"
else
  compose targets values 600 650 700 750 800
  let worst = 1e9
  let t = 0
  while t < 5
    let target = targets[t]
    let c = 0
    while c < 5
      let best = 0
      let k = 1
      while k < 8
        if abs(fmhz[24*c+3*k+1] - target) < abs(fmhz[24*c+3*best+1] - target)
          let best = k
        end
        let k = k + 1
      end
      let d = 0
      while d < 5
        let reach_up = 100*(fmhz[24*d+3*best+2] - target)/target
        let reach_down = 100*(target - fmhz[24*d+3*best])/target
        if reach_up < worst
          let worst = reach_up
        end
        if reach_down < worst
          let worst = reach_down
        end
        let d = d + 1
      end
      let c = c + 1
    end
    let t = t + 1
  end
  echo "drift_margin_pct = $&worst"
end
.endc

.end
