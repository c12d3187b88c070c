# Loop noise sources other than the ring's own devices, each through its own gain into the ring
# loop_noise OUT runs in the model bench's folder, after params.txt, and appends its figures to OUT.
loop_noise() {
  local out=$1 point band vctrl code fout bits periods start stop reset

  # N = 16 lock point, the band whose vctrl is nearest 0.85 V
  point=$("$model" analyse params.txt | awk 'NF == 12 && $1 == 16 {
      d = $5 - 0.85; if (d < 0) d = -d
      if (best == "" || d < best) { best = d; row = $2 " " $5 " " $4 } }
    END { if (row == "") exit 1; print row }') || fail "loop noise: no band locks N = 16 in the analysis of params.txt"
  read -r band vctrl code <<< "$point"
  fout=800e6
  bits="$(( band & 1 )) $(( (band >> 1) & 1 )) $(( (band >> 2) & 1 ))"
  reset=$(awk '$1 == "pfd_reset_s" { print $2; found = 1 } END { if (!found) exit 1 }' params.txt) \
    || fail "loop noise: no pfd_reset_s in params.txt"
  echo "loop_noise_band = $band"
  echo "loop_noise_vctrl_v = $vctrl"
  echo "loop_noise_pump_code = $code"

  # ring gains
  # The ring runs as in the ring sweep, with its bias, four tap loads and the lock point's band and
  # vctrl. Five runs: as is, 1 % and 2 % of ib more into ib_ring, and vctrl 5 and 10 mV higher.
  # The current goes into ib_ring because nbias has no port, and at DC the filter passes it whole,
  # so nbias moves with ib; the gain is taken on the move of nbias itself.
  # Each run is timed over 16 periods from 6 ns on. The start-up kicks on the tap loads' bias lines
  # are alike in every run, so they drop out of the differences. The stop time is a whole number of
  # ns, because one off the 20 ps grid ended in 'timestep too small' on the last step.
  periods=16
  start=6e-9
  stop=$(awk -v s=$start -v p=$periods -v f=$fout 'BEGIN { printf "%dn", int((s + (p + 3) / f) * 1e9) + 1 }')
  set -- $bits
  cat > ring_gain.sp <<DECK
$(deck_head "labon loop noise ring gains")
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
.param shift=0 dvc=0
Vctrl vctrl 0 {$vctrl+dvc}
Vb0 b0 0 {$1*vdd}
Vb1 b1 0 {$2*vdd}
Vb2 b2 0 {$3*vdd}
xbias en ib_out ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
Rcp ib_cp 0 50k
Vib ib_out ib_ring 0
Ishift 0 ib_ring {shift}
xring vctrl b0 b1 b2 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd 0 0 labon_ring
xtapi op0 on0 ib_bufi vdd 0 labon_tapload
xtapq op2 on2 ib_bufq vdd 0 labon_tapload
xtapd op1 on1 ib_div vdd 0 labon_tapload
xtap op3 on3 ib_tap vdd 0 labon_tapload
Evdiff vdiff 0 op0 on0 1

* bias lines held at their operating point through start-up, as in the ring sweep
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
Vhold hold 0 pwl(0 1 2n 1 2.1n 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e15

* off the balanced DC point
.ic v(op0)={vdd-0.35} v(on0)={vdd-0.6}
.control
set num_threads=1
compose shifts values 0 0.01 0.02 0 0
compose steps values 0 0 0 5m 10m
let k = 0
op
let ib = i(vib)
set ibv = "\$&ib"
echo "ring_ib_a \$ibv"
while k < 5
  let current = shifts[k] * \$ibv
  let step = steps[k]
  alterparam shift = \$&current
  alterparam dvc = \$&step
  reset
  op
  let vn = v(xring.nbias)
  let vi = v(ib_ring)
  let vc = v(vctrl)
  set line = "\$&k \$&vn \$&vi \$&vc"
  tran 20p $stop 0 20p
  meas tran tfirst when v(vdiff)=0 rise=1 td=$start
  meas tran tlast when v(vdiff)=0 rise=$(( periods + 1 )) td=$start
  let freq = $periods / (tlast - tfirst)
  echo "gain_run \$line \$&freq"
  destroy all
  let k = k + 1
end
.endc
.end
DECK
  simulate ring_gain.sp

  # bias line and vctrl noise
  # The ring sits at its DC point, with bias_fast low. vcp is held at the lock point's vctrl through
  # a noiseless 1 Gohm, far above the filter's impedance from 1 kHz up, so the filter is open at vcp
  # as with the pump off and only its resistors count.
  cat > line_noise.sp <<DECK
$(deck_head "labon loop noise bias line and vctrl")
* every operating point starts in gmin stepping, as in the pump deck
.options noopiter
Vdd vdd 0 {vdd}
Vin in 0 dc 0 ac 1
Rin in 0 1k noisy=0
Ven en 0 {vdd}
Vb0 b0 0 {$1*vdd}
Vb1 b1 0 {$2*vdd}
Vb2 b2 0 {$3*vdd}
xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
Rcp ib_cp 0 50k
xring vctrl b0 b1 b2 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd 0 0 labon_ring
xtapi op0 on0 ib_bufi vdd 0 labon_tapload
xtapq op2 on2 ib_bufq vdd 0 labon_tapload
xtapd op1 on1 ib_div vdd 0 labon_tapload
xtap op3 on3 ib_tap vdd 0 labon_tapload
Vlock lock 0 $vctrl
Rlock lock vcp 1g noisy=0
xlpf vcp vctrl 0 labon_lpf
.control
set num_threads=1
set wr_singlescale
op
let vn = v(xring.nbias)
let vc = v(vctrl)
echo "line_op \$&vn \$&vc"
noise v(xring.nbias) vin dec 3 1e3 1e8
setplot previous
wrdata noise_nbias.txt onoise_spectrum
noise v(ib_ring) vin dec 3 1e3 1e8
setplot previous
wrdata noise_ib.txt onoise_spectrum
noise v(vctrl) vin dec 3 1e3 1e8
setplot previous
wrdata noise_vctrl.txt onoise_spectrum
.endc
.end
DECK
  simulate line_noise.sp

  # pump current noise with UP and DN both on, as in the reset overlap
  set -- $(( code & 1 )) $(( (code >> 1) & 1 )) $(( (code >> 2) & 1 ))
  cat > pump_noise.sp <<DECK
$(deck_head "labon loop noise pump in the reset overlap")
.options noopiter
Vdd vdd 0 {vdd}
Vin in 0 dc 0 ac 1
Rin in 0 1k noisy=0
Vc0 c0 0 {$1*vdd}
Vc1 c1 0 {$2*vdd}
Vc2 c2 0 {$3*vdd}
$(biased_pump)
Xcp vdd 0 vdd 0 c0 c1 c2 0 0 0 vdd 0 vcp vdd biased_pump
Vprobe vcp held 0
Vheld held 0 $vctrl
Hsense sense 0 Vprobe 1
.control
set num_threads=1
set wr_singlescale
op
let net = i(vprobe)
echo "pump_net_a \$&net"
noise v(sense) vin dec 3 1e3 1e8
setplot previous
wrdata noise_pump.txt onoise_spectrum
.endc
.end
DECK
  simulate pump_noise.sp

  # edge time noise
  # Each block's first switching node is held at its switching point by a DC input, and .noise
  # gives its spectrum S(f). An edge that takes t = (vdd / 2) / slew to reach mid-rail picks up the
  # node's change over t, of variance 2 (R(0) - R(t)) = integral of S(f) 2 (1 - cos 2 pi f t) df,
  # taken here with the weight min((2 pi f t)^2, 2) so that a grid of five points a decade holds it.
  # That over the node's slew at its crossing, with its real drive, is one edge's time noise. The
  # stages after the first node see faster edges and are not counted.

  # ring taps into the divider's buffer and an output buffer, both trimmed mid
  # The prescaler takes ck's rising edge, and an output uses both, so the slower of its two counts.
  set -- $bits
  cat > edge_ring.sp <<DECK
$(deck_head "labon loop noise buffer edges on the ring")
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 $vctrl
Vb0 b0 0 {$1*vdd}
Vb1 b1 0 {$2*vdd}
Vb2 b2 0 {$3*vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
Rcp ib_cp 0 50k
xring vctrl b0 b1 b2 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd 0 0 labon_ring
xbufi op0 on0 low low low low low high ib_bufi clk_i vdd 0 labon_outbuf
Cclk clk_i 0 100f
xtapq op2 on2 ib_bufq vdd 0 labon_tapload
xdivbuf op1 on1 low low low low low high ib_div ck vdd 0 labon_outbuf
xtap op3 on3 ib_tap vdd 0 labon_tapload
xpresc ck low low pout vdd 0 labon_presc45
* both counters' clock inputs with route
Cpout pout 0 40f
.ic v(op0)={vdd-0.35} v(on0)={vdd-0.6}
.control
set num_threads=1
tran 10p 14n 0 10p
let vh = v(vdd)[0] / 2
let slewdiv = abs(deriv(v(xdivbuf.a)))
let slewout = abs(deriv(v(xbufi.a)))
meas tran tdiv when v(xdivbuf.a)=\$&vh rise=last
meas tran sdiv find slewdiv at=tdiv
meas tran trise when v(xbufi.a)=\$&vh rise=last
meas tran srise find slewout at=trise
meas tran tfall when v(xbufi.a)=\$&vh fall=last
meas tran sfall find slewout at=tfall
let sout = (srise + sfall - abs(srise - sfall)) / 2
meas tran cm avg v(op1) from=6n to=14n
echo "edge_slew divbuf \$&sdiv"
echo "edge_slew out \$&sout"
echo "edge_cm \$&cm"
.endc
.end
DECK
  simulate edge_ring.sp

  # switching points and their noise
  # Each block has its own small deck. In signoff's runs ngspice is in HSPICE compatibility mode
  # (hs a), where every operating point of these circuits misses on plain Newton and goes through
  # gmin stepping, so one deck with DC sweeps paid that for all three blocks at each of its 1700
  # points.
  # A switching point is found on a slow transient ramp of the input, first over the whole range
  # and then over 20 mV around the first crossing, where the ramp's lag is well under 1 mV at the
  # node, and one operating point is solved there. The detector's and buffer's nodes must land
  # within 30 mV of mid-rail, which moves their figures by about 2 %.
  # The reference buffer's first stage sits at its switching point through its own feedback
  # resistor, and its slew comes from the gain at 50 MHz on a 0.2 V sine, the slower of the two
  # drives its bench uses. The detector's yu node falls on ref rising with fb low, and a buffer's
  # node a switches on its tap pair around the ring's common mode.
  local cm
  cm=$(awk '$1 == "edge_cm" { print $2; found = 1 } END { if (!found) exit 1 }' edge_ring.log) \
    || fail "loop noise: no tap common mode in edge_ring.log"

  # reference buffer, loaded as in its bench
  cat > edge_ref.sp <<DECK
$(deck_head "labon loop noise reference buffer edge")
Vdd vdd 0 {vdd}
Vref sref 0 dc 0 ac 1
Rs sref ref_in 50
xref ref_in ref vdd 0 labon_refbuf
xrefpfd ref 0 rup rupb rdn rdnb rwu rwd vdd 0 labon_pfd
XN lg ref 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP lg ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Clg lg 0 5f
.control
set num_threads=1
set wr_singlescale
op
let node = v(xref.b)
echo "edge_point ref \$&node"
ac lin 1 50meg 50meg
let gain = abs(v(xref.b))
let sref = gain * 2 * pi * 50e6 * 0.2
echo "edge_slew ref \$&sref"
noise v(xref.b) vref dec 5 1e3 1e11
setplot previous
wrdata edge_ref.txt onoise_spectrum
.endc
.end
DECK
  simulate edge_ref.sp

  # The ramps run on one PWL source whose corners are parameters: the detector's fast edge for its
  # slew, then the whole range over 2 us, then 20 mV around the first crossing over 2 us.
  edge_search() {
    local name=$1 node=$2 source=$3 sense=$4 offset=$5 edge=$6 from=$7 to=$8 window
    window=$(awk -v a=$from -v b=$to 'BEGIN { print (b > a ? 0.01 : -0.01) }')
    cat <<CONTROL
alterparam ramp_start = 10n
alterparam ramp_stop = 2.01u
alterparam ramp_from = $from
alterparam ramp_to = $to
reset
tran 2n 2.01u 0 2n
let vh = v(vdd)[0] / 2
set vhv = "\$&vh"
meas tran coarse find v($sense) when v($node)=\$vhv $edge=1
let fine_from = coarse - $offset - $window
let fine_to = coarse - $offset + $window
set fine_fromv = "\$&fine_from"
set fine_tov = "\$&fine_to"
destroy all
alterparam ramp_from = \$fine_fromv
alterparam ramp_to = \$fine_tov
reset
tran 2n 2.01u 0 2n
meas tran trip_sense find v($sense) when v($node)=\$vhv $edge=1
let trip = trip_sense - $offset
set tripv = "\$&trip"
destroy all
alter $source dc = \$tripv
op
let point = v($node)
echo "edge_point $name \$&point \$vhv \$tripv"
CONTROL
  }

  # detector, ref through a clock driver, fb low, pump gates as 10 fF
  cat > edge_pfd.sp <<DECK
$(deck_head "labon loop noise detector edge")
Vdd vdd 0 {vdd}
$(pfd_clock_driver)
.param ramp_start=1n ramp_stop=1.06n ramp_from={vdd} ramp_to=0
Vr sr 0 dc 0 ac 1 pwl(0 {ramp_from} {ramp_start} {ramp_from} {ramp_stop} {ramp_to})
Vf sf 0 {vdd}
Xr sr pref vdd clkdrv
Xf sf pfb vdd clkdrv
xpfd pref pfb up upb dn dnb wu wd vdd 0 labon_pfd
Cup up 0 10f
Cupb upb 0 10f
Cdn dn 0 10f
Cdnb dnb 0 10f
.control
set num_threads=1
set wr_singlescale
tran 5p 3n 0 5p
let vh = v(vdd)[0] / 2
let slewpfd = abs(deriv(v(xpfd.yu)))
meas tran tpfd when v(xpfd.yu)=vh fall=1
meas tran spfd find slewpfd at=tpfd
echo "edge_slew pfd \$&spfd"
destroy all
$(edge_search pfd xpfd.yu vr sr 0 fall $vdd 0)
noise v(xpfd.yu) vr dec 5 1e3 1e11
setplot previous
wrdata edge_pfd.txt onoise_spectrum
.endc
.end
DECK
  simulate edge_pfd.sp

  # buffer trimmed mid, its tap pair from the ring's common mode through 1 kohm
  cat > edge_buf.sp <<DECK
$(deck_head "labon loop noise buffer edge")
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
Rcp ib_cp 0 50k
xdring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtap ib_tap ib_tap 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.param ramp_start=10n ramp_stop=2.01u ramp_from=-0.2 ramp_to=0.2
Vd inp cmp dc 0 ac 1 pwl(0 {ramp_from} {ramp_start} {ramp_from} {ramp_stop} {ramp_to})
Vcmp cmp 0 $cm
Vcmn inn 0 $cm
Rp inp pinp 1k
Rn inn pinn 1k
xbuf pinp pinn low low low low low high ib_div out vdd 0 labon_outbuf
Cout out 0 100f
.control
set num_threads=1
set wr_singlescale
$(edge_search buf xbuf.a vd inp $cm cross -0.2 0.2)
noise v(xbuf.a) vd dec 5 1e3 1e11
setplot previous
wrdata edge_buf.txt onoise_spectrum
.endc
.end
DECK
  simulate edge_buf.sp

  # the detector's and buffer's nodes within 30 mV of mid-rail at their operating points
  local log
  for log in edge_pfd edge_buf; do
    awk '$1 == "edge_point" { n = $3 - $4; if (n < 0) n = -n; found = 1; if (n > 0.03) bad = 1 }
      END { exit !found || bad }' $log.log || fail "loop noise: $log.sp did not hold its node within 30 mV of mid-rail (see $log.log)"
  done

  local block slew spectrum_file
  : > edge_times.txt
  for block in ref:edge_ref pfd:edge_pfd divbuf:edge_buf out:edge_buf; do
    spectrum_file=${block#*:}.txt; block=${block%:*}
    slew=$(cat edge_ring.log edge_ref.log edge_pfd.log | awk -v b=$block '$1 == "edge_slew" && $2 == b { print $3; found = 1 } END { if (!found) exit 1 }') \
      || fail "loop noise: no slew for $block"
    awk -v b=$block -v s=$slew -v h=$vdd 'BEGIN { pi = 3.14159265358979; t = h / 2 / s }
      NF != 2 || $2 + 0 <= 0 { bad = 1 }
      { x = 2 * pi * $1 * t; w = x * x; if (w > 2) w = 2; g = $2 * $2 * w * $1
        if (NR > 1) total += (g + last) / 2 * log($1 / freq); last = g; freq = $1 }
      END { if (bad || NR != 41 || s + 0 <= 0) exit 1; printf "%s %.4g %.4g %.4g\n", b, sqrt(total) / s, s, t }' \
      $spectrum_file >> edge_times.txt || fail "loop noise: $spectrum_file is not 41 points of a spectrum, or $block has no slew"
  done
  awk '{ printf "%s_time_s = %s\n%s_slew_v_per_s = %s\n", $1, $2, $1, $3 }' edge_times.txt

  # gains, with the doubled shift within 3 % of twice the single one
  awk -v out_file=gains.txt '$1 == "gain_run" { vn[$2] = $3; vi[$2] = $4; vc[$2] = $5; f[$2] = $6; n++ }
    END {
      if (n != 5) { print "loop noise: " n " of 5 ring gain runs timed" > "/dev/stderr"; exit 1 }
      if (vn[1] - vn[0] <= 0 || vc[3] - vc[0] <= 0) { print "loop noise: the shifts did not move the lines" > "/dev/stderr"; exit 1 }
      bias_ratio = (f[2] - f[0]) / (f[1] - f[0]); vctrl_ratio = (f[4] - f[0]) / (f[3] - f[0])
      printf "bias_shift_mv = %.4g\nib_shift_mv = %.4g\nbias_shift_ratio = %.4g\nvctrl_shift_ratio = %.4g\n", \
        (vn[1] - vn[0]) * 1e3, (vi[1] - vi[0]) * 1e3, bias_ratio, vctrl_ratio
      if (bias_ratio < 1.94 || bias_ratio > 2.06 || vctrl_ratio < 1.94 || vctrl_ratio > 2.06) {
        print "loop noise: a doubled shift moved the frequency " bias_ratio " (bias) and " vctrl_ratio " (vctrl) times as far" > "/dev/stderr"; exit 1 }
      printf "%.6g %.6g\n", (f[1] - f[0]) / (vn[1] - vn[0]), (f[3] - f[0]) / (vc[3] - vc[0]) > out_file
    }' ring_gain.log || fail "loop noise: no ring gains (see ring_gain.log)"
  local bias_gain vctrl_gain
  read -r bias_gain vctrl_gain < gains.txt

  # each spectrum 16 points, 1 kHz to 100 MHz, three a decade
  local spectrum
  for spectrum in noise_nbias noise_ib noise_vctrl noise_pump; do
    awk 'NF != 2 || $2 + 0 <= 0 { bad = 1 } END { exit bad || NR != 16 }' $spectrum.txt \
      || fail "loop noise: $spectrum.txt is not 16 points of a spectrum"
  done
  echo "bias_gain_hz_per_v = $bias_gain"
  echo "vctrl_gain_hz_per_v = $vctrl_gain"
  echo "bias_to_vctrl_gain_ratio = $(awk -v b=$bias_gain -v v=$vctrl_gain 'BEGIN { printf "%.4g", b / v }')"

  # the filtered line (nbias) and, for the record, the line before the filter (ib)
  local figure
  for figure in bias_line:noise_nbias bias_unfiltered:noise_ib; do
    awk -v name=${figure%:*} -v gain=$bias_gain '{ r = $1 / 1e5; if (r > 0.99 && r < 1.01) a = $2
        r = $1 / 1e6; if (r > 0.99 && r < 1.01) b = $2; r = $1 / 1e7; if (r > 0.99 && r < 1.01) c = $2 }
      END { if (a == "" || b == "" || c == "") exit 1
        printf "%s_nv_100k = %.4g\n%s_nv_1m = %.4g\n%s_nv_10m = %.4g\n%s_hz_1m = %.4g\n", \
          name, a * 1e9, name, b * 1e9, name, c * 1e9, name, b * gain }' ${figure#*:}.txt \
      || fail "loop noise: ${figure#*:}.txt has no point at 100 kHz, 1 MHz or 10 MHz"
  done

  {
    echo "bias_gain_hz_per_v $bias_gain"
    echo "table bias_voltage freq_hz v2_per_hz"
    awk '{ printf "%.6g %.6g\n", $1, $2 * $2 }' noise_nbias.txt
    echo "end"
    echo "vctrl_gain_hz_per_v $vctrl_gain"
    echo "table vctrl_voltage freq_hz v2_per_hz"
    awk '{ printf "%.6g %.6g\n", $1, $2 * $2 }' noise_vctrl.txt
    echo "end"
    echo "pump_on_s $reset"
    echo "table pump_current freq_hz a2_per_hz"
    awk '{ printf "%.6g %.6g\n", $1, $2 * $2 }' noise_pump.txt
    echo "end"
    awk '$1 == "ref" || $1 == "pfd" || $1 == "out" { print $1 "_time_s", $2 }' edge_times.txt
    # The prescaler's and counters' stages are dynamic and have no DC switching point for .noise,
    # so the divider's figure is its buffer's alone.
    echo "# divider_time_s is the divider buffer's alone; the prescaler and counters are not in it"
    awk '$1 == "divbuf" { print "divider_time_s", $2 }' edge_times.txt
  } >> "$out"
  grep -q '^divider_time_s ' "$out" || fail "loop noise: no divider buffer edge figure"
  echo "loop noise: divider_time_s is the divider buffer's edge alone; the prescaler and counters have no figure" >&2
}
