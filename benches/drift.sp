labon_ring drift bench: a band chosen at one temperature and supply, frozen, against all others

.param vc=0.85 bit0=0 bit1=0 bit2=0 vsup={vdd} release=3n

Vdd vdd 0 {vsup}
Vctrl vctrl 0 {vc}
Vb0 b0 0 {bit0*vsup}
Vb1 b1 0 {bit1*vsup}
Vb2 b2 0 {bit2*vsup}

* bias, with the pump's output parked on a resistor
Ven en 0 {vsup}
Xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
Rcp ib_cp 0 50k

* bias_fast low, as the logic holds it from the search on; the operating point has charged the
* ring's bias filter
Xring vctrl b0 b1 b2 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd 0 0 labon_ring

* Every tap carries the buffers' input stage. It loads the ring as labon_outbuf does at mid code
* (row tap_load_match), and every frequency stays within 0.1 % of the buffer-loaded deck at tt,
* ss and ff, at 0.4 of its CPU time.
Xtapi op0 on0 ib_bufi vdd 0 labon_tapload
Xtapq op2 on2 ib_bufq vdd 0 labon_tapload
Xtapd op1 on1 ib_div vdd 0 labon_tapload
Xtap op3 on3 ib_tap vdd 0 labon_tapload

* The tails' first swings kick ib_ring down by about 4 mV, and it creeps back through the ring's
* diode for some 30 ns. We hold it on 100 pF until the swing has grown and then let it go. It runs
* on at its operating point, which matches the running average to 0.01 mV.
Shold ib_ring ib_hold hold 0 holdswitch
Chold ib_hold 0 100p
Vhold hold 0 pwl(0 1 {release} 1 {release+10e-12} 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e15

* Every point's operating point ends in gmin stepping, because plain Newton iteration from a cold
* start does not converge on labon_bias, so noopiter skips the plain try (about 100 iterations).
.options method=trap noopiter
.ic v(op0)={vsup-0.35} v(on0)={vsup-0.6}

* The die calibrates once, at whatever temperature and supply it starts in, and must then hold
* its target at every other. So this bench steps temperature and supply itself, inside the
* corner's process and passives, over the four ends of the ranges. The corner's own point is one
* of them or lies inside them. A fifth point at 27 C and 1.8 V is run at vmid only, as the
* reference of the ring's own drift.
.control
set num_threads=1
let clock_start = `date +%s`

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

* periods skipped after the release and periods timed
let skip = 2
let span = 2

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

* Period guess from a point already run: the band before at this condition scaled as the
* condition before, or vmid scaled as the window end at the condition before. The guess sets the
* release and the run length, and a first guess gets more room.
    let guess = 0
    let room = 1.1
    if j = 1
      if c > 0
        let guess = 1e-6/fmhz[24*(c-1)+3*k+1]
        if k > 0
          let guess = guess*fmhz[24*(c-1)+3*(k-1)+1]/fmhz[24*c+3*(k-1)+1]
        else
          let room = 1.25
        end
      else
        if k > 0
          let guess = 1.1e-6/fmhz[3*(k-1)+1]
          let room = 1.15
        end
      end
    else
      let guess = 1e-6/fmhz[24*c+3*k+1]
      if c > 0
        let guess = guess*fmhz[24*(c-1)+3*k+1]/fmhz[24*(c-1)+3*k+j]
      else
        let room = 1.25
        if j = 0
          let guess = guess*1.18
        else
          let guess = guess*0.8
        end
      end
    end
    if guess > 0
      let release = 1.5*guess
      let run_end = release + (skip + span + 1)*room*guess
    else
      let release = 3e-9
      let run_end = 30e-9
    end

* A run still moving by more than 0.1 % between the period before the timed span and the span
* runs again with three more periods skipped. A run too short for its periods also gets more room.
    let skipped = skip
    let tries = 0
    let settled = 0
    while settled < 1
      alterparam bit0 = $&bb0
      alterparam bit1 = $&bb1
      alterparam bit2 = $&bb2
      alterparam vsup = $&snow
      alterparam vc = $&vrun
      alterparam release = $&release
      reset
      option temp = $&tnow
      tran 20p $&run_end 0 20p
      let vd = v(op0) - v(on0)
      let rise_before = skipped
      let rise_from = skipped + 1
      let rise_to = skipped + 1 + span
      let tbefore = -1
      let tfrom = -1
      let tto = -1
      meas tran tbefore when vd=0 rise=$&rise_before from=$&release
      meas tran tfrom when vd=0 rise=$&rise_from from=$&release
      meas tran tto when vd=0 rise=$&rise_to from=$&release
      let moved = 1
      if tto > tfrom
        if tfrom > tbefore
          if tbefore > 0
            let moved = abs((tfrom - tbefore)*span/(tto - tfrom) - 1)
          end
        end
      end
      if moved < 0.001
        let fmhz[24*c+3*k+j] = 1e-6*span/(tto - tfrom)
        let settled = 1
        let mhz = fmhz[24*c+3*k+j]
        echo "drift: point $&c $&k $&vrun $&mhz"
      else
        let tries = tries + 1
        if tries > 2
          let failed = failed + 1
          let settled = 1
          let job = njobs
          echo "drift: no settled oscillation at condition $&c band $&k vctrl $&vrun"
        else
          let skipped = skipped + 3
          if tto < 0
            let room = 1.5*room
          end
          if guess > 0
            let run_end = release + (skipped + span + 1)*room*guess
          else
            let run_end = 2*run_end
          end
        end
      end
      destroy all
    end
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
  echo "drift: a point gave no settled oscillation, no figures"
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

* wall-clock seconds of the control block, for the CI budget
let elapsed_s = `date +%s` - clock_start
echo "elapsed_s = $&elapsed_s"
* CPU seconds of this run; the shell that runs the backquotes is a child of ngspice
echo cpu_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o cputimes= -p`
.endc

.end
