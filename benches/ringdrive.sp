labon ring tap 0 at 800 MHz, the drive table of the buf and duty benches

* labon_ring at vmid and band 1 with its bias and four tap loads, held at 800 MHz by driving its
* last stage through 100 ohm. It is run at each corner and at -40, 27 and 125 C whenever the ring,
* its bias or its loads change, and benches/drive_fit.py turns the runs' logs into the drive tables
* of the buf and duty benches.
.param fcm=1.25 fa1=0.35 fa3=0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 0.85
Vb0 b0 0 {vdd}
Vb1 b1 0 0
Vb2 b2 0 0
Btemp temp 0 v=temper
Xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
Rcp ib_cp 0 50k
* bias_fast low, as the logic holds it from the search on; the operating point has charged the
* ring's bias filter
Xring vctrl b0 b1 b2 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd 0 0 labon_ring
Vsp1 sp1 0 sin({fcm} {fa1} 800e6 0 0 0)
Vsp3 sp sp1 sin(0 {fa3} 2.4e9 0 0 0)
Vsn1 sn1 0 sin({fcm} {fa1} 800e6 0 0 180)
Vsn3 sn sn1 sin(0 {fa3} 2.4e9 0 0 180)
Rsp sp op3 100
Rsn sn on3 100
Xbufi op0 on0 0 0 0 0 0 vdd ib_bufi clk_i vdd 0 labon_outbuf
Xbufq op2 on2 0 0 0 0 0 vdd ib_bufq clk_q vdd 0 labon_outbuf
Xdivbuf op1 on1 0 0 0 0 0 vdd ib_div ck vdd 0 labon_outbuf
Cck ck 0 10f
Cli clk_i 0 100f
Clq clk_q 0 100f
Xtap op3 on3 ib_tap vdd 0 labon_tapload

* The tails' first swings kick ib_ring low, and it creeps back through the ring's diode for some
* 30 ns. We hold it on 100 pF at its operating point, which is its running average, for 2 ns.
Shold ib_ring ib_hold hold 0 holdswitch
Chold ib_hold 0 100p
Vhold hold 0 pwl(0 1 2n 1 2.01n 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e15

.options method=trap
.control
set num_threads=1

* The last stage is driven with the same two tones that the fit gives for tap 0, as the ring's
* own stage would drive the next. The first run starts from a guess, and the runs repeat until
* tap 0's peak and crossing slope move less than 0.5 %.
let pass = 0
let done = 0
let peak_last = 1e3
let slope_last = 1e3
while done = 0
  tran 5p 30n 0 5p
  let vd = v(op0) - v(on0)
  meas tran t1 when vd=0 rise=15
  meas tran t2 when vd=0 rise=23
  meas tran hi max v(op0) from=t1 to=t2
  meas tran lo min v(op0) from=t1 to=t2
  let cmv = 0.5*(v(op0)+v(on0))
  meas tran cm avg cmv from=t1 to=t2
  let ddv = deriv(vd)
  meas tran sd max ddv from=t1 to=t2
  meas tran sdf min ddv from=t1 to=t2
  meas tran tc avg v(temp) from=t1 to=t2
  meas tran vs avg v(vdd) from=t1 to=t2

  * fundamental and third harmonic for this peak and slope, as benches/drive_fit.py fits them;
  * above a ninth of the fundamental the third harmonic moves the peak off the quarter period
  let peak = (hi - lo)/2
  let slope = (sd - sdf)/2
  let ratio = slope/(4*pi*800e6*peak)
  let rlo = 0
  let rhi = 1/3
  let n = 0
  while n < 40
    let r = (rlo + rhi)/2
    let pr = 1 - r
    if r > 1/9
      let sn = sqrt(1 - (9*r - 1)/(12*r))
      let pr = sn + r*(3*sn - 4*sn^3)
    end
    if (1 + 3*r)/pr > ratio
      let rhi = r
    else
      let rlo = r
    end
    let n = n + 1
  end
  let a1 = peak/pr
  let a3 = r*a1
  echo "pass $&pass hi $&hi lo $&lo cm $&cm slope $&sd $&sdf a1 $&a1 a3 $&a3"
  let moved = abs(peak/peak_last - 1)
  if abs(slope/slope_last - 1) > moved
    let moved = abs(slope/slope_last - 1)
  end
  if moved < 0.005
    let slope_fall = -sdf
    echo "drive_vdd = $&vs"
    echo "drive_temp = $&tc"
    echo "drive_hi = $&hi"
    echo "drive_lo = $&lo"
    echo "drive_cm = $&cm"
    echo "drive_slope_rise = $&sd"
    echo "drive_slope_fall = $&slope_fall"
    let runs = pass + 1
    echo "drive_runs = $&runs"
  end
  alterparam fcm = $&cm
  alterparam fa1 = $&a1
  alterparam fa3 = $&a3
  reset
  set peak_text = "$&peak"
  set slope_text = "$&slope"
  set moved_text = "$&moved"
  setplot const
  let peak_last = $peak_text
  let slope_last = $slope_text
  let pass = pass + 1
  if $moved_text < 0.005
    let done = 1
  end
  if done = 0
    if pass = 6
      echo "ringdrive: tap 0 still moves after six runs"
      quit 1
    end
  end
end
.endc
.end
