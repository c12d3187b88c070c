labon_ring oscillator bench: band coverage and overlap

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

* bias_fast low, as the logic holds it from the search on; the operating point has charged the
* ring's bias filter
Xring vctrl b0 b1 b2 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd 0 0 labon_ring

* Every tap carries the buffers' input stage, whose input capacitance the buf bench holds to the
* buffer's. It gives the frequencies of the buffer-loaded ring within 0.06 % at 0.4 of the CPU time.
Xtapi op0 on0 ib_bufi vdd 0 labon_tapload
Xtapq op2 on2 ib_bufq vdd 0 labon_tapload
Xtapd op1 on1 ib_div vdd 0 labon_tapload
Xtap op3 on3 ib_tap vdd 0 labon_tapload

* tap 0's swing as a node, for the breakpoints below
Evd vd 0 op0 on0 1

* The first swings kick ib_ring and the four tap-load bias lines by up to 1.5 mV, and they take
* some 30 ns to creep back. Each is held on 100 pF at its operating point, which is within 0.05 mV
* of its running average, until the first rising crossing after start-up.
Shold ib_ring ib_ring_held hold 0 holdswitch
Chold ib_ring_held 0 100p
Sholdi ib_bufi ib_bufi_held hold 0 holdswitch
Choldi ib_bufi_held 0 100p
Sholdq ib_bufq ib_bufq_held hold 0 holdswitch
Choldq ib_bufq_held 0 100p
Sholdd ib_div ib_div_held hold 0 holdswitch
Choldd ib_div_held 0 100p
Sholdt ib_tap ib_tap_held hold 0 holdswitch
Choldt ib_tap_held 0 100p
Vhold hold 0 1
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e15

.options method=trap

* The balanced DC point is a solution that ngspice can sit on for good, so each run
* starts from an operating point with tap 0 held apart.
.ic v(op0)={vdd-0.35} v(on0)={vdd-0.6}

.control
set num_threads=1
set started = `date +%s`
let tstop = 60e-9
let vlist = vector(3)
let vlist[0] = 0.45
let vlist[1] = 0.85
let vlist[2] = 1.25
let fmhz = vector(24)
let failed = 0

let k = 0
while k < 8
  let bb0 = k - 2*floor(k/2)
  let bb1 = floor(k/2) - 2*floor(k/4)
  let bb2 = floor(k/4)
  alterparam bit0 = $&bb0
  alterparam bit1 = $&bb1
  alterparam bit2 = $&bb2
  let j = 0
  while j < 3
    let per = -1
    let vrun = vlist[j]
    alterparam vc = $&vrun
    reset
    alter vhold dc = 1

* The run pauses at start-up and at every rising crossing after it. It lets the holds go at the
* first crossing, skips one period, times the next four and ends at their last crossing.
    let rises = 0
    let tfrom = 0
    stop when vd > 0.4
    tran 20p $&tstop 0 20p
    delete all
    while rises < 6
      let tnow = time[length(time) - 1]
      if tnow >= tstop
        break
      end
      stop when vd < 0
      resume
      delete all
      let tnow = time[length(time) - 1]
      if tnow >= tstop
        break
      end
      stop when vd > 0
      resume
      delete all
      let rises = rises + 1
      if rises = 1
        alter vhold dc = 0
        let tfrom = time[length(time) - 1]
      end
    end
    let tnow = time[length(time) - 1]
    if tnow < tstop
      meas tran t1 when vd=0 rise=1 from=$&tfrom
      meas tran t5 when vd=0 rise=5 from=$&tfrom
      let per = (t5 - t1)/4
    end
    destroy all
    if per > 0
      let fmhz[3*k+j] = 1e-6/per
    else
      let failed = failed + 1
      let vfail = vlist[j]
      echo "no oscillation at code $&k vctrl $&vfail"
    end
    let j = j + 1
  end
  let k = k + 1
end

if failed > 0
  echo "osc: $&failed runs did not oscillate, no figures"
else
  let cover_lo = fmhz[0]
  let cover_hi = fmhz[0]
  let overlap_min = 1e9
  let step_max = -1e9
  let k = 0
  while k < 8
    let flo = fmhz[3*k]
    let fhi = fmhz[3*k+2]
    if flo < cover_lo
      let cover_lo = flo
    end
    if fhi > cover_hi
      let cover_hi = fhi
    end
    if k < 7
      let span_slow = fmhz[3*k+5] - fmhz[3*k+3]
      let span_fast = fhi - flo
      let narrow = span_slow
      if span_fast < span_slow
        let narrow = span_fast
      end
      let overlap = 100*(fmhz[3*k+5] - flo)/narrow
      if overlap < overlap_min
        let overlap_min = overlap
      end
      let step = 100*(fmhz[3*k+1]/fmhz[3*k+4] - 1)
      if step > step_max
        let step_max = step
      end
    end
    let k = k + 1
  end
  let f0_lo = fmhz[0]
  echo "f0_lo_mhz = $&f0_lo"
  let f0_mid = fmhz[1]
  echo "f0_mid_mhz = $&f0_mid"
  let f0_hi = fmhz[2]
  echo "f0_hi_mhz = $&f0_hi"
  let f1_lo = fmhz[3]
  echo "f1_lo_mhz = $&f1_lo"
  let f1_mid = fmhz[4]
  echo "f1_mid_mhz = $&f1_mid"
  let f1_hi = fmhz[5]
  echo "f1_hi_mhz = $&f1_hi"
  let f2_lo = fmhz[6]
  echo "f2_lo_mhz = $&f2_lo"
  let f2_mid = fmhz[7]
  echo "f2_mid_mhz = $&f2_mid"
  let f2_hi = fmhz[8]
  echo "f2_hi_mhz = $&f2_hi"
  let f3_lo = fmhz[9]
  echo "f3_lo_mhz = $&f3_lo"
  let f3_mid = fmhz[10]
  echo "f3_mid_mhz = $&f3_mid"
  let f3_hi = fmhz[11]
  echo "f3_hi_mhz = $&f3_hi"
  let f4_lo = fmhz[12]
  echo "f4_lo_mhz = $&f4_lo"
  let f4_mid = fmhz[13]
  echo "f4_mid_mhz = $&f4_mid"
  let f4_hi = fmhz[14]
  echo "f4_hi_mhz = $&f4_hi"
  let f5_lo = fmhz[15]
  echo "f5_lo_mhz = $&f5_lo"
  let f5_mid = fmhz[16]
  echo "f5_mid_mhz = $&f5_mid"
  let f5_hi = fmhz[17]
  echo "f5_hi_mhz = $&f5_hi"
  let f6_lo = fmhz[18]
  echo "f6_lo_mhz = $&f6_lo"
  let f6_mid = fmhz[19]
  echo "f6_mid_mhz = $&f6_mid"
  let f6_hi = fmhz[20]
  echo "f6_hi_mhz = $&f6_hi"
  let f7_lo = fmhz[21]
  echo "f7_lo_mhz = $&f7_lo"
  let f7_mid = fmhz[22]
  echo "f7_mid_mhz = $&f7_mid"
  let f7_hi = fmhz[23]
  echo "f7_hi_mhz = $&f7_hi"
  echo "cover_lo_mhz = $&cover_lo"
  echo "cover_hi_mhz = $&cover_hi"
  echo "overlap_min_pct = $&overlap_min"
  echo "band_step_max_pct = $&step_max"
end
set ended = `date +%s`
let elapsed = $ended - $started
echo "elapsed_s = $&elapsed"
.endc

.end
