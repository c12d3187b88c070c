# Loop noise sources other than the ring's own devices, each with its own gain into the ring.
# Sourced by benches/model/run.sh, which gives deck_head, simulate, fail, biased_pump, $model, $vdd
# and params.txt in the current folder. loop_noise OUT appends the figures to OUT.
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
setplot noise1
wrdata noise_nbias.txt onoise_spectrum
noise v(ib_ring) vin dec 3 1e3 1e8
setplot noise3
wrdata noise_ib.txt onoise_spectrum
noise v(vctrl) vin dec 3 1e3 1e8
setplot noise5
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
Xcp vdd 0 vdd 0 c0 c1 c2 0 vdd 0 vcp vdd biased_pump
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
setplot noise1
wrdata noise_pump.txt onoise_spectrum
.endc
.end
DECK
  simulate pump_noise.sp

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
  at() { awk -v f=$2 -v s=$3 '{ r = $1 / f; if (r > 0.99 && r < 1.01) { printf "%.4g\n", $2 * s; found = 1 } } END { if (!found) exit 1 }' $1.txt; }
  echo "bias_gain_hz_per_v = $bias_gain"
  echo "vctrl_gain_hz_per_v = $vctrl_gain"
  echo "bias_to_vctrl_gain_ratio = $(awk -v b=$bias_gain -v v=$vctrl_gain 'BEGIN { printf "%.4g", b / v }')"
  echo "bias_line_nv_100k = $(at noise_nbias 1e5 1e9)"
  echo "bias_line_nv_1m = $(at noise_nbias 1e6 1e9)"
  echo "bias_line_nv_10m = $(at noise_nbias 1e7 1e9)"
  echo "bias_line_hz_1m = $(at noise_nbias 1e6 $bias_gain)"
  echo "bias_unfiltered_nv_100k = $(at noise_ib 1e5 1e9)"
  echo "bias_unfiltered_nv_1m = $(at noise_ib 1e6 1e9)"
  echo "bias_unfiltered_nv_10m = $(at noise_ib 1e7 1e9)"
  echo "bias_unfiltered_hz_1m = $(at noise_ib 1e6 $bias_gain)"
  unset -f at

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
  } >> "$out"
}
