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

* The operating points are sought from that of band 0 at 0.45 V at tt, as fractions of vdd. Every
* run at tt and ss then finds its own without gmin stepping, and at ff bands 1 to 7 still step. A
* node that no longer exists stops the run with a syntax error, so after a change to a block empty
* the table, run the bench at tt and write the table again from that run's log.
* nodeset table, written by benches/nodeset_table.sh
.nodeset v(xbias.enb)={3.4558e-07*vdd}
.nodeset v(xbias.biasn)={0.38981*vdd}
.nodeset v(xbias.biasp)={0.56881*vdd}
.nodeset v(xbias.degen)={0.04051*vdd}
.nodeset v(xbias.xrb1.rb)={0.039682*vdd}
.nodeset v(xbias.degen_mid)={0.020255*vdd}
.nodeset v(xbias.xrb2.rb)={0.019427*vdd}
.nodeset v(xbias.start)={0.0066766*vdd}
.nodeset v(ib_ring)={0.48483*vdd}
.nodeset v(xbias.rgate)={0.56787*vdd}
.nodeset v(ib_bufi)={0.37704*vdd}
.nodeset v(ib_bufq)={0.37704*vdd}
.nodeset v(ib_div)={0.37704*vdd}
.nodeset v(ib_tap)={0.37704*vdd}
.nodeset v(xbias.rdrive)={0.73429*vdd}
.nodeset v(xbias.rsense)={0.32215*vdd}
.nodeset v(xbias.xrr.rb)={0.32015*vdd}
.nodeset v(xbias.xrd1.rb)={0.99948*vdd}
.nodeset v(xbias.half)={0.50014*vdd}
.nodeset v(xbias.xrd2.rb)={0.49963*vdd}
.nodeset v(xbias.divider_foot)={0.00027944*vdd}
.nodeset v(xbias.tail)={0.043255*vdd}
.nodeset v(xbias.mirror)={0.60413*vdd}
.nodeset v(xbias.force)={0.49974*vdd}
.nodeset v(xbias.gate_cp)={0.56871*vdd}
.nodeset v(xbias.zero)={0.49974*vdd}
.nodeset v(xbias.xrz.rb)={0.49974*vdd}
.nodeset v(ib_cp)={0.28228*vdd}
.nodeset v(xbias.xrc1.rb)={0.4989*vdd}
.nodeset v(xbias.seg1)={0.48784*vdd}
.nodeset v(xbias.xrc2.rb)={0.487*vdd}
.nodeset v(xbias.seg2)={0.47594*vdd}
.nodeset v(xbias.xrc3.rb)={0.47511*vdd}
.nodeset v(xbias.seg3)={0.46404*vdd}
.nodeset v(xbias.xrc4.rb)={0.46321*vdd}
.nodeset v(xbias.seg4)={0.45214*vdd}
.nodeset v(xbias.xrc5.rb)={0.45131*vdd}
.nodeset v(xbias.seg5)={0.44024*vdd}
.nodeset v(xbias.xrc6.rb)={0.43941*vdd}
.nodeset v(xbias.seg6)={0.42835*vdd}
.nodeset v(xbias.xrc7.rb)={0.42751*vdd}
.nodeset v(xbias.seg7)={0.41645*vdd}
.nodeset v(xbias.xrc8.rb)={0.41561*vdd}
.nodeset v(xbias.seg8)={0.40455*vdd}
.nodeset v(xbias.xrc9.rb)={0.40372*vdd}
.nodeset v(xbias.seg9)={0.39265*vdd}
.nodeset v(xbias.xrc10.rb)={0.39182*vdd}
.nodeset v(xbias.seg10)={0.38075*vdd}
.nodeset v(xbias.xrc11.rb)={0.37992*vdd}
.nodeset v(xbias.seg11)={0.36885*vdd}
.nodeset v(xbias.xrc12.rb)={0.36802*vdd}
.nodeset v(xbias.seg12)={0.35695*vdd}
.nodeset v(xbias.xrc13.rb)={0.35612*vdd}
.nodeset v(xbias.seg13)={0.34506*vdd}
.nodeset v(xbias.xrc14.rb)={0.34422*vdd}
.nodeset v(xbias.seg14)={0.33316*vdd}
.nodeset v(xbias.xrc15.rb)={0.33232*vdd}
.nodeset v(xbias.seg15)={0.32126*vdd}
.nodeset v(xbias.xrc16.rb)={0.32043*vdd}
.nodeset v(xbias.seg16)={0.30936*vdd}
.nodeset v(xbias.xrc17.rb)={0.30853*vdd}
.nodeset v(xbias.seg17)={0.29746*vdd}
.nodeset v(xbias.xrc18.rb)={0.29663*vdd}
.nodeset v(xbias.seg18)={0.28556*vdd}
.nodeset v(xbias.xrc19.rb)={0.28473*vdd}
.nodeset v(xbias.seg19)={0.27366*vdd}
.nodeset v(xbias.xrc20.rb)={0.27283*vdd}
.nodeset v(xbias.seg20)={0.26177*vdd}
.nodeset v(xbias.xrc21.rb)={0.26093*vdd}
.nodeset v(xbias.seg21)={0.24987*vdd}
.nodeset v(xbias.xrc22.rb)={0.24904*vdd}
.nodeset v(xbias.seg22)={0.23797*vdd}
.nodeset v(xbias.xrc23.rb)={0.23714*vdd}
.nodeset v(xbias.seg23)={0.22607*vdd}
.nodeset v(xbias.xrc24.rb)={0.22524*vdd}
.nodeset v(xbias.seg24)={0.21417*vdd}
.nodeset v(xbias.xrc25.rb)={0.21334*vdd}
.nodeset v(xbias.seg25)={0.20227*vdd}
.nodeset v(xbias.xrc26.rb)={0.20144*vdd}
.nodeset v(xbias.seg26)={0.19038*vdd}
.nodeset v(xbias.xrc27.rb)={0.18954*vdd}
.nodeset v(xbias.seg27)={0.17848*vdd}
.nodeset v(xbias.xrc28.rb)={0.17764*vdd}
.nodeset v(xbias.seg28)={0.16658*vdd}
.nodeset v(xbias.xrc29.rb)={0.16575*vdd}
.nodeset v(xbias.seg29)={0.15468*vdd}
.nodeset v(xbias.xrc30.rb)={0.15385*vdd}
.nodeset v(xbias.seg30)={0.14278*vdd}
.nodeset v(xbias.xrc31.rb)={0.14195*vdd}
.nodeset v(xbias.seg31)={0.13088*vdd}
.nodeset v(xbias.xrc32.rb)={0.13005*vdd}
.nodeset v(xbias.seg32)={0.11898*vdd}
.nodeset v(xbias.xrc33.rb)={0.11815*vdd}
.nodeset v(xbias.seg33)={0.10709*vdd}
.nodeset v(xbias.xrc34.rb)={0.10625*vdd}
.nodeset v(xbias.seg34)={0.095188*vdd}
.nodeset v(xbias.xrc35.rb)={0.094355*vdd}
.nodeset v(xbias.seg35)={0.083289*vdd}
.nodeset v(xbias.xrc36.rb)={0.082456*vdd}
.nodeset v(xbias.seg36)={0.071391*vdd}
.nodeset v(xbias.xrc37.rb)={0.070558*vdd}
.nodeset v(xbias.seg37)={0.059492*vdd}
.nodeset v(xbias.xrc38.rb)={0.058659*vdd}
.nodeset v(xbias.seg38)={0.047594*vdd}
.nodeset v(xbias.xrc39.rb)={0.046761*vdd}
.nodeset v(xbias.seg39)={0.035695*vdd}
.nodeset v(xbias.xrc40.rb)={0.034862*vdd}
.nodeset v(xbias.seg40)={0.023797*vdd}
.nodeset v(xbias.xrc41.rb)={0.022964*vdd}
.nodeset v(xbias.seg41)={0.011898*vdd}
.nodeset v(xbias.xrc42.rb)={0.011065*vdd}
.nodeset v(xring.xrf.rb)={0.48483*vdd}
.nodeset v(xring.nbias)={0.48483*vdd}
.nodeset v(xring.fast_n)={1*vdd}
.nodeset v(on3)={0.58173*vdd}
.nodeset v(xring.xs0.tail)={0.54744*vdd}
.nodeset v(op3)={1*vdd}
.nodeset v(xring.xs0.deg)={0.00023839*vdd}
.nodeset v(xring.xs0.xr.rb)={0.00015298*vdd}
.nodeset v(op1)={0.99329*vdd}
.nodeset v(on1)={0.58698*vdd}
.nodeset v(xring.xs1.tail)={0.36377*vdd}
.nodeset v(xring.xs1.deg)={0.00020684*vdd}
.nodeset v(xring.xs1.xr.rb)={0.00013274*vdd}
.nodeset v(op2)={1*vdd}
.nodeset v(on2)={0.58178*vdd}
.nodeset v(xring.xs2.tail)={0.51253*vdd}
.nodeset v(xring.xs2.deg)={0.00023245*vdd}
.nodeset v(xring.xs2.xr.rb)={0.00014917*vdd}
.nodeset v(xring.xs3.tail)={0.51626*vdd}
.nodeset v(xring.xs3.deg)={0.00023308*vdd}
.nodeset v(xring.xs3.xr.rb)={0.00014958*vdd}
.nodeset v(xring.xbp0.s0)={0.80556*vdd}
.nodeset v(xring.xbp0.s1)={0.80556*vdd}
.nodeset v(xring.xbp0.s2)={0.80556*vdd}
.nodeset v(xring.xbn0.s0)={0.66667*vdd}
.nodeset v(xring.xbn0.s1)={0.66667*vdd}
.nodeset v(xring.xbn0.s2)={0.66667*vdd}
.nodeset v(xring.xbp1.s0)={0.99329*vdd}
.nodeset v(xring.xbp1.s1)={0.99329*vdd}
.nodeset v(xring.xbp1.s2)={0.99329*vdd}
.nodeset v(xring.xbn1.s0)={0.58698*vdd}
.nodeset v(xring.xbn1.s1)={0.58698*vdd}
.nodeset v(xring.xbn1.s2)={0.58698*vdd}
.nodeset v(xring.xbp2.s0)={1*vdd}
.nodeset v(xring.xbp2.s1)={1*vdd}
.nodeset v(xring.xbp2.s2)={1*vdd}
.nodeset v(xring.xbn2.s0)={0.58178*vdd}
.nodeset v(xring.xbn2.s1)={0.58178*vdd}
.nodeset v(xring.xbn2.s2)={0.58178*vdd}
.nodeset v(xring.xbp3.s0)={1*vdd}
.nodeset v(xring.xbp3.s1)={1*vdd}
.nodeset v(xring.xbp3.s2)={1*vdd}
.nodeset v(xring.xbn3.s0)={0.58173*vdd}
.nodeset v(xring.xbn3.s1)={0.58173*vdd}
.nodeset v(xring.xbn3.s2)={0.58173*vdd}
.nodeset v(xtapi.tail)={0.24916*vdd}
.nodeset v(xtapi.d1)={0.32187*vdd}
.nodeset v(xtapi.d2)={0.37821*vdd}
.nodeset v(xtapi.xrc1.rb)={0.99643*vdd}
.nodeset v(xtapi.vcas)={0.5*vdd}
.nodeset v(xtapi.xrc2.rb)={0.49643*vdd}
.nodeset v(xtapi.sa)={0.10532*vdd}
.nodeset v(xtapi.sa_1)={0.030239*vdd}
.nodeset v(xtapi.sa_2)={0.012287*vdd}
.nodeset v(xtapi.sb)={0.10833*vdd}
.nodeset v(xtapi.sb_1)={0.0303*vdd}
.nodeset v(xtapi.sb_2)={0.012306*vdd}
.nodeset v(xtapi.sf)={0.10833*vdd}
.nodeset v(xtapi.sf_1)={0.0303*vdd}
.nodeset v(xtapi.sf_2)={0.012306*vdd}
.nodeset v(xtapq.tail)={0.25342*vdd}
.nodeset v(xtapq.d1)={0.30009*vdd}
.nodeset v(xtapq.d2)={0.41972*vdd}
.nodeset v(xtapq.xrc1.rb)={0.99643*vdd}
.nodeset v(xtapq.vcas)={0.5*vdd}
.nodeset v(xtapq.xrc2.rb)={0.49643*vdd}
.nodeset v(xtapq.sa)={0.10405*vdd}
.nodeset v(xtapq.sa_1)={0.030211*vdd}
.nodeset v(xtapq.sa_2)={0.012279*vdd}
.nodeset v(xtapq.sb)={0.11035*vdd}
.nodeset v(xtapq.sb_1)={0.030338*vdd}
.nodeset v(xtapq.sb_2)={0.012317*vdd}
.nodeset v(xtapq.sf)={0.11035*vdd}
.nodeset v(xtapq.sf_1)={0.030338*vdd}
.nodeset v(xtapq.sf_2)={0.012317*vdd}
.nodeset v(xtapd.tail)={0.25324*vdd}
.nodeset v(xtapd.d1)={0.30043*vdd}
.nodeset v(xtapd.d2)={0.41884*vdd}
.nodeset v(xtapd.xrc1.rb)={0.99643*vdd}
.nodeset v(xtapd.vcas)={0.5*vdd}
.nodeset v(xtapd.xrc2.rb)={0.49643*vdd}
.nodeset v(xtapd.sa)={0.10407*vdd}
.nodeset v(xtapd.sa_1)={0.030211*vdd}
.nodeset v(xtapd.sa_2)={0.012279*vdd}
.nodeset v(xtapd.sb)={0.11031*vdd}
.nodeset v(xtapd.sb_1)={0.030337*vdd}
.nodeset v(xtapd.sb_2)={0.012317*vdd}
.nodeset v(xtapd.sf)={0.11031*vdd}
.nodeset v(xtapd.sf_1)={0.030337*vdd}
.nodeset v(xtapd.sf_2)={0.012317*vdd}
.nodeset v(xtap.tail)={0.25342*vdd}
.nodeset v(xtap.d1)={0.30008*vdd}
.nodeset v(xtap.d2)={0.41973*vdd}
.nodeset v(xtap.xrc1.rb)={0.99643*vdd}
.nodeset v(xtap.vcas)={0.5*vdd}
.nodeset v(xtap.xrc2.rb)={0.49643*vdd}
.nodeset v(xtap.sa)={0.10405*vdd}
.nodeset v(xtap.sa_1)={0.030211*vdd}
.nodeset v(xtap.sa_2)={0.012279*vdd}
.nodeset v(xtap.sb)={0.11035*vdd}
.nodeset v(xtap.sb_1)={0.030338*vdd}
.nodeset v(xtap.sb_2)={0.012317*vdd}
.nodeset v(xtap.sf)={0.11035*vdd}
.nodeset v(xtap.sf_1)={0.030338*vdd}
.nodeset v(xtap.sf_2)={0.012317*vdd}
.nodeset v(vd)={0.13889*vdd}
.nodeset v(ib_ring_held)={0.48483*vdd}
.nodeset v(ib_bufi_held)={0.37704*vdd}
.nodeset v(ib_bufq_held)={0.37704*vdd}
.nodeset v(ib_div_held)={0.37704*vdd}
.nodeset v(ib_tap_held)={0.37704*vdd}
* end of nodeset table

.control
set num_threads=1

* the breakpoints and meas read only tap 0's swing
save vd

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
* CPU seconds of this run; the shell that runs the backquotes is a child of ngspice
echo cpu_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o cputimes= -p`
.endc

.end
