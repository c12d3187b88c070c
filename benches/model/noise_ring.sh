# The ring's own noise for the jitter estimate: ring_noise OUT, run beside params.txt

# kick plan
ring_kicks=20
# With the ring's own offset from 16 fref, a kind's phase steps about 0.37 of a cycle a kick. A
# step near a simple fraction bunches the kicks on a few phases.
ring_stride=7
# Kicks five cycles apart, and the crossings from 1.5 cycles after a kick on, leave every
# Gamma within 0.001 of the reading with ten cycles and 2.5 (the CI run of 53ba425, read both ways),
# once the crossings are read by a cubic.
ring_spacing=5
ring_lead=1.5
ring_settle=20
# Every kick is doubled once more for the linearity check, because the tail's shifts are small
# and eight of them left its ratio at the reading error's mercy.
ring_linear_kicks=20
ring_kick_share=0.01
# A tail kick moves the phase about a seventh as hard as a tap kick, and at 1 % of its q_max its
# shift sank into the grid's reading error (doubled kicks read 1.77 times the single ones), so
# tail kicks carry 4 %.
ring_tail_kick_share=0.04
# The shifts come from lines fitted against a reference on the same grid, so 100 steps a cycle
# hold the doubled kicks within 2 % of twice the single ones at tt, where 200 would double the
# deck's CPU time.
ring_steps=100
ring_phases=12

# lock point: N = 16, the band whose vctrl is nearest vmid
ring_lock_point() {
  "$model" analyse params.txt > ring_analyse.txt || fail "the analysis for the ring's lock point failed"
  awk 'NF == 12 && $1 == 16 && $5 + 0 > 0 { d = $5 - 0.85; if (d < 0) d = -d; if (!found || d < best) { best = d; band = $2; vctrl = $5; found = 1 } }
    END { if (!found) exit 1; print band, vctrl }' ring_analyse.txt || fail "no band locks N = 16 in ring_analyse.txt"
}

# The ring as the loop has it: its bias, the four tap loads, bias_fast low. The bias lines are not
# held through start-up as in the ring sweep, because every run here is read against a reference
# that starts alike.
ring_circuit() {
  local band=$1 vctrl=$2
  cat <<CIRCUIT
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 $vctrl
Vb0 b0 0 $( (( band & 1 )) && echo {vdd} || echo 0 )
Vb1 b1 0 $( (( band & 2 )) && echo {vdd} || echo 0 )
Vb2 b2 0 $( (( band & 4 )) && echo {vdd} || echo 0 )
xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
Rcp ib_cp 0 50k
xring vctrl b0 b1 b2 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd 0 0 labon_ring
xtapi op0 on0 ib_bufi vdd 0 labon_tapload
xtapq op2 on2 ib_bufq vdd 0 labon_tapload
xtapd op1 on1 ib_div vdd 0 labon_tapload
xtap op3 on3 ib_tap vdd 0 labon_tapload
.ic v(op0)={vdd-0.35} v(on0)={vdd-0.6}
CIRCUIT
}

# Three runs on one kick schedule: no kicks, the kicks (1 % of q_max on a tap, 4 % on a tail), and every kick doubled. Tap
# (op1) and tail (stage 1) kicks alternate, ring_spacing cycles apart, and each kind's pulse train
# steps ring_stride / ring_kicks of a cycle a kick. The train is the same in every run, amplitude 0
# in the first, so all three share their breakpoints.
ring_isf_deck() {
  local band=$1 vctrl=$2 period=$3
  local tmax kick_period first tstop tstop_short swing_from
  tmax=$(awk -v t=$period -v n=$ring_steps 'BEGIN { printf "%.4g", t / n }')
  kick_period=$(awk -v t=$period -v m=$ring_spacing -v s=$ring_stride -v k=$ring_kicks 'BEGIN { printf "%.6g", (2 * m + s / k) * t }')
  first=$(awk -v t=$period -v n=$ring_settle 'BEGIN { printf "%.6g", n * t }')
  swing_from=$(awk -v f=$first -v t=$period 'BEGIN { printf "%.6g", f - 10 * t }')
  tstop=$(awk -v f=$first -v p=$kick_period -v k=$ring_kicks -v t=$period 'BEGIN { printf "%.6g", f + k * p + 2 * t }')
  tstop_short=$(awk -v f=$first -v p=$kick_period -v k=$ring_linear_kicks -v t=$period 'BEGIN { printf "%.6g", f + k * p + 2 * t }')
  cat > ring_isf.sp <<DECK
$(deck_head "labon ring impulse sensitivity")
$(ring_circuit $band $vctrl)

* charge kicks, 3 ps of charge each (1 ps edges, 2 ps flat)
.param tap_amp=0 tail_amp=0
Ikicktap 0 op1 pulse(0 {tap_amp} $first 1p 1p 2p $kick_period)
Ikicktail 0 xring.xs1.tail pulse(0 {tail_amp} $(awk -v f=$first -v m=$ring_spacing -v t=$period 'BEGIN { printf "%.6g", f + m * t }') 1p 1p 2p $kick_period)

* node capacitance, from the admittance at the balanced point at 4 GHz, well above f0 and well
* below the band plates' switch corner (near 30 GHz)
Iactap 0 op1 dc 0 ac 1
Iactail 0 xring.xs1.tail dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 4g 4g
let ctap = imag(1 / v(op1)) / (2 * pi * 4e9)
set ctapv = "\$&ctap"
alter iactap acmag = 0
alter iactail acmag = 1
ac lin 1 4g 4g
let ctail = imag(1 / v(xring.xs1.tail)) / (2 * pi * 4e9)
set ctailv = "\$&ctail"
destroy all

* reference run, no kicks; the swing is read over the ten cycles before the first kick
tran $tmax $tstop 0 $tmax
meas tran tap_high max v(op1) from=$swing_from to=$first
meas tran tap_low min v(op1) from=$swing_from to=$first
meas tran tail_high max v(xring.xs1.tail) from=$swing_from to=$first
meas tran tail_low min v(xring.xs1.tail) from=$swing_from to=$first
let tap_qmax = \$ctapv * (tap_high - tap_low)
let tail_qmax = \$ctailv * (tail_high - tail_low)
let tap_charge = $ring_kick_share * tap_qmax
let tail_charge = $ring_tail_kick_share * tail_qmax
let tap_current = tap_charge / 3p
let tail_current = tail_charge / 3p
echo "isf tap_c \$ctapv"
echo "isf tail_c \$ctailv"
echo "isf tap_swing \$&tap_high \$&tap_low"
echo "isf tail_swing \$&tail_high \$&tail_low"
echo "isf tap_charge \$&tap_charge"
echo "isf tail_charge \$&tail_charge"
let d = v(op1) - v(on1)
wrdata ring_isf_ref.txt d v(op0) v(on0) v(op1) v(on1) v(xring.xs1.tail) v(xring.nbias)
set tapi = "\$&tap_current"
set taili = "\$&tail_current"
destroy all

* kicked run
alterparam tap_amp = \$tapi
alterparam tail_amp = \$taili
reset
tran $tmax $tstop 0 $tmax
let d = v(op1) - v(on1)
wrdata ring_isf_kick.txt d
destroy all

* the first kicks doubled, for linearity
let tap_double = 2 * \$tapi
let tail_double = 2 * \$taili
alterparam tap_amp = \$&tap_double
alterparam tail_amp = \$&tail_double
reset
tran $tmax $tstop_short 0 $tmax
let d = v(op1) - v(on1)
wrdata ring_isf_double.txt d
.endc
.end
DECK
  echo "$first $kick_period"
}

# Rising zero crossings of column 2, one a line, each the root of the cubic through the two points
# on either side. A straight line between the two nearest points misread the crossings by up to
# 50 fs on the fixed grid, in a pattern that repeats as the waveform slides along it.
ring_crossings() {
  awk 'NR > 1 && ($1 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ || $2 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) {
      print "error unreadable line " NR " in " FILENAME > "/dev/stderr"; exit 1 }
    NR > 1 { n++; t[n] = $1; v[n] = $2 }
    n >= 4 && v[n - 2] < 0 && v[n - 1] >= 0 {
      x = t[n - 2] - v[n - 2] * (t[n - 1] - t[n - 2]) / (v[n - 1] - v[n - 2])
      for (step = 0; step < 8; step++) {
        p = 0; dp = 0
        for (i = n - 3; i <= n; i++) {
          l = 1; dl = 0
          for (j = n - 3; j <= n; j++) if (j != i) {
            dl = dl * (x - t[j]) / (t[i] - t[j]) + l / (t[i] - t[j]); l *= (x - t[j]) / (t[i] - t[j])
          }
          p += v[i] * l; dp += v[i] * dl
        }
        if (dp <= 0) { print "error crossing at " t[n - 2] > "/dev/stderr"; exit 1 }
        x -= p / dp
      }
      if (x < t[n - 2] || x > t[n - 1]) { print "error crossing at " t[n - 2] > "/dev/stderr"; exit 1 }
      printf "%.12e\n", x
    }' "$1"
}

# Per kick: a line is fitted to the crossing offset against the reference over each interval
# between kicks, from ring_lead cycles after a kick to the last crossing before the next, and the
# step between the lines on either side at the kick's time is its shift. Phase 0 is op1's rising
# differential crossing. Prints the ring's frequency, a line per kick and the doubled kicks' slope
# per kind.
ring_isf_shifts() {
  local first=$1 kick_period=$2 period=$3
  awk -v first=$first -v kp=$kick_period -v tp=$period -v m=$ring_spacing -v lead=$ring_lead -v kicks=$ring_kicks \
      -v linear=$ring_linear_kicks -v share=$ring_kick_share -v tailshare=$ring_tail_kick_share '
    FILENAME == "ring_isf_ref.cross" { ref[++nref] = $1; next }
    FILENAME == "ring_isf_kick.cross" { kick[++nkick] = $1; next }
    FILENAME == "ring_isf_double.cross" { double[++ndouble] = $1; next }
    function slot_time(s) { return first + 2e-12 + int(s / 2) * kp + (s % 2) * m * tp }
    # least-squares line through the offsets of the crossings in (from, to), read at time at
    function line_at(run, n, from, to, at,    i, x, y, sx, sy, sxx, sxy, count, slope) {
      sx = sy = sxx = sxy = count = 0
      for (i = 1; i <= n; i++) {
        if (ref[i] <= from || ref[i] >= to) continue
        x = ref[i] - at; y = run[i] - ref[i]
        sx += x; sy += y; sxx += x * x; sxy += x * y; count++
      }
      if (count < 3) return "none"
      slope = (count * sxy - sx * sy) / (count * sxx - sx * sx)
      return (sy - slope * sx) / count
    }
    function shift_of(run, n, s,    t, before, after) {
      t = slot_time(s)
      if (s == 0) before = line_at(run, n, t - (m - lead) * tp, t, t)
      else before = line_at(run, n, slot_time(s - 1) + lead * tp, t, t)
      after = line_at(run, n, t + lead * tp, slot_time(s + 1), t)
      if (before == "none" || after == "none") return "none"
      return after - before
    }
    END {
      if (nref < 20 || nkick != nref || ndouble < 20) { print "error crossings", nref, nkick, ndouble; exit 1 }
      for (i = 1; i <= nref; i++) if (ref[i] > first) { start = i; break }
      if (!start) { print "error no crossings after the first kick"; exit 1 }
      f0 = (nref - start) / (ref[nref] - ref[start])
      printf "ring_hz %.6e\n", f0
      for (s = 0; s < 2 * kicks; s++) {
        t = slot_time(s)
        shift = shift_of(kick, nkick, s)
        if (shift == "none") { print "error offset", s; exit 1 }
        for (i = nref; i >= 1 && ref[i] > t; i--) ;
        if (i < 1) { print "error phase", s; exit 1 }
        phase = (t - ref[i]) * f0
        kind = s % 2 ? "tail" : "tap"
        printf "kick %s %.5f %.6e %.6e\n", kind, phase, shift, -2 * 3.14159265358979 * f0 * shift / (kind == "tail" ? tailshare : share)
        if (s < 2 * linear) {
          doubled = shift_of(double, ndouble, s)
          if (doubled == "none") { print "error double", s; exit 1 }
          product[kind] += doubled * shift; square[kind] += shift * shift
        }
      }
      for (kind in square) printf "linearity %s %.4f\n", kind, product[kind] / square[kind]
    }' ring_isf_ref.cross ring_isf_kick.cross ring_isf_double.cross
}

# stage 1's node voltages at ring_phases points over the last cycle before the first kick
ring_bias_points() {
  local first=$1
  awk -v first=$first -v phases=$ring_phases '
    NR == FNR { cross[++n] = $1; next }
    FNR == 1 { for (i = n; i >= 1 && cross[i] > first; i--) ; if (i < 2) exit 1; t0 = cross[i - 1]; period = cross[i] - t0; j = 0; next }
    j < phases && $1 >= t0 + j * period / phases {
      fraction = (t0 + j * period / phases - time) / ($1 - time)
      printf "%d %.4f", j, j / phases
      for (c = 3; c <= 8; c++) printf " %.6f", last[c] + fraction * ($c - last[c])
      printf "\n"; j++
    }
    { time = $1; for (c = 3; c <= 8; c++) last[c] = $c }
    END { if (j != phases) exit 1 }' ring_isf_ref.cross ring_isf_ref.txt
}

# Current noise into op1 and into stage 1's tail at each bias point, every node of the stage held by
# a source at its voltage on the cycle, so a source's current is the short-circuit noise into its
# node; a noiseless CCVS reads it as a voltage. The degenerated vctrl part's own node (deg) is
# fast, so its resistor's noise is taken where it arrives, at the tail. The input pair's noise
# flows from a tap to the tail and is counted at both as if the two ends were independent, which
# holds only if their sensitivities are uncorrelated over the cycle; it is some 60 % of the tail's
# white floor at phase 0.
# The band plates are left off: their switches' noise reaches the tap through 13 to 51 fF, and
# above 1 GHz it would lift the white floor read at 1 GHz.
ring_source_deck() {
  local control="" j phase op0 on0 op1 on1 tail nbias
  while read -r j phase op0 on0 op1 on1 tail nbias; do
    control+="alter vinp dc = $op0
alter vinn dc = $on0
alter voutp dc = $op1
alter voutn dc = $on1
alter vtail dc = $tail
alter vnbias dc = $nbias
noise v(ntap) vvctrl dec 3 1k 1g
setplot noise1
wrdata ring_noise_tap_$j.txt onoise_spectrum
destroy all
noise v(ntail) vvctrl dec 3 1k 1g
setplot noise1
wrdata ring_noise_tail_$j.txt onoise_spectrum
destroy all
"
  done < ring_bias.txt
  cat > ring_source.sp <<DECK
$(deck_head "labon ring device noise over the cycle")
Vdd vdd 0 {vdd}
Vvctrl vctrl 0 dc $1 ac 1
Vinp inp 0 0
Vinn inn 0 0
Voutp outp 0 0
Voutn outn 0 0
Vnbias nbias 0 0
xstage inp inn outp outn nbias vctrl vdd 0 labon_ring_stage
Vtail xstage.tail 0 0
Htap ntap 0 Voutp 1
Htail ntail 0 Vtail 1
.control
set num_threads=1
set wr_singlescale
$control
.endc
.end
DECK
}

# One kind's figures. The white part is the floor at 1 GHz, where the flicker left is under 1 % of
# it, and the flicker part is the rest. The noise follows the conduction over the cycle, so it is
# taken as a stationary source of the cycle's mean PSD times alpha(x), with alpha^2 the PSD at
# phase x over that mean (unit rms, where Hajimiri and Lee take unit peak, for the same product), and
# Gamma_eff = Gamma alpha: gamma_rms from the white part's alpha, gamma_dc from the flicker part's
# alpha at 1 MHz. The raw gamma_rms and gamma_dc, for stationary sources, go to ring_isf.txt.
ring_kind_figures() {
  local kind=$1 count=$2 qmax=$3 j files=""
  for (( j = 0; j < ring_phases; j++ )); do files+=" ring_noise_${kind}_$j.txt"; done
  awk -v kind=$kind -v count=$count -v qmax=$qmax -v phases=$ring_phases '
    FILENAME == "ring_kicks.txt" { if ($2 == kind) { phase[++kicks] = $3; gamma[kicks] = $5 } next }
    FNR == 1 { j++ }
    {
      if (NF != 2 || $2 + 0 <= 0) { print "noise: unreadable line in " FILENAME ": " $0 > "/dev/stderr"; bad = 1; exit 1 }
      spectrum[j, FNR] = $2 * $2; freq[FNR] = $1; points = FNR
    }
    function wrap(x) { return x - int(x) + (x < 0 ? 1 : 0) }
    function interpolate(values, x,    position, low, high, fraction) {
      position = wrap(x) * phases; low = int(position); fraction = position - low
      high = (low + 1) % phases
      return values[low + 1] * (1 - fraction) + values[high + 1] * fraction
    }
    END {
      if (bad) exit 1
      if (j != phases || kicks < 20) { print "noise: " kind " has " j " bias points and " kicks " kicks" > "/dev/stderr"; exit 1 }
      if (freq[points] < 0.99e9) { print "noise: " kind " spectrum ends at " freq[points] " Hz" > "/dev/stderr"; exit 1 }
      for (f = 1; f <= points; f++) if (freq[f] > 0.99e6 && freq[f] < 1.01e6) megahertz = f
      if (!megahertz) { print "noise: no 1 MHz point" > "/dev/stderr"; exit 1 }
      for (p = 1; p <= phases; p++) {
        white[p] = spectrum[p, points]; flicker[p] = spectrum[p, megahertz] - white[p]
        mean_white += white[p] / phases; mean_flicker += flicker[p] / phases
        for (f = 1; f <= points; f++) if (freq[f] < 1.01e8 && spectrum[p, f] < 0.99 * white[p]) {
          print "noise: " kind " at phase " (p - 1) / phases " falls below its 1 GHz floor at " freq[f] " Hz" > "/dev/stderr"; exit 1
        }
      }
      if (mean_flicker <= 0) { print "noise: " kind " has no flicker part at 1 MHz" > "/dev/stderr"; exit 1 }
      for (p = 1; p <= phases; p++) { alpha_white[p] = sqrt(white[p] / mean_white); alpha_flicker[p] = sqrt((flicker[p] > 0 ? flicker[p] : 0) / mean_flicker) }

      # kicks sorted by phase, each weighted by half the phase span to its neighbours
      for (k = 1; k <= kicks; k++) order[k] = k
      for (k = 2; k <= kicks; k++) for (i = k; i > 1 && phase[order[i]] < phase[order[i - 1]]; i--) { t = order[i]; order[i] = order[i - 1]; order[i - 1] = t }
      for (k = 1; k <= kicks; k++) {
        previous = phase[order[k == 1 ? kicks : k - 1]]; next_phase = phase[order[k == kicks ? 1 : k + 1]]
        weight = wrap(next_phase - previous) / 2
        if (kicks == 1) weight = 1
        x = phase[order[k]]; g = gamma[order[k]]
        raw_square += weight * g * g; raw_mean += weight * g
        effective_square += weight * g * g * interpolate(alpha_white, x) ^ 2
        effective_mean += weight * g * interpolate(alpha_flicker, x)
        total += weight
      }
      printf "%s %d %.5e %.5f %.5f\n", kind, count, qmax, sqrt(effective_square / total), effective_mean / total >> "ring_node.txt"
      printf "%s %d %.5e %.5f %.5f %.5e\n", kind, count, qmax, sqrt(raw_square / total), raw_mean / total, mean_white >> "ring_isf.txt"
      for (f = 1; f <= points && freq[f] < 1.01e8; f++) {
        w = 0; fl = 0
        for (p = 1; p <= phases; p++) { w += white[p] / phases; fl += (spectrum[p, f] - white[p]) / phases }
        printf "%s %.6g %.5e %.5e\n", kind, freq[f], w, fl >> "ring_current.txt"
      }
    }' ring_kicks.txt $files
}

# measure at the lock point and append the ring's lines to OUT
ring_noise() {
  local out=$1 band vctrl period schedule first kick_period value tap_qmax tail_qmax run kind
  [ -n "$out" ] || fail "ring_noise needs an output file"
  read -r band vctrl < <(ring_lock_point) || fail "no lock point for the ring's noise"
  period=$(awk '$1 == "fref_hz" { printf "%.6g", 1 / (16 * $2) }' params.txt)
  [ -n "$period" ] || fail "no fref_hz in params.txt"

  # impulse sensitivity
  schedule=$(ring_isf_deck $band $vctrl $period)
  read -r first kick_period <<< "$schedule"
  simulate ring_isf.sp
  for run in ref kick double; do
    [ -s ring_isf_$run.txt ] || fail "ring_isf.sp wrote no ring_isf_$run.txt"
    ring_crossings ring_isf_$run.txt > ring_isf_$run.cross
  done
  ring_isf_shifts $first $kick_period $period > ring_kicks.txt || fail "the kick analysis failed: $(grep error ring_kicks.txt)"
  tap_qmax=$(awk '$1 == "isf" && $2 == "tap_c" { c = $3 } $1 == "isf" && $2 == "tap_swing" { s = $3 - $4 } END { if (c > 0 && s > 0) printf "%.5e", c * s }' ring_isf.log)
  tail_qmax=$(awk '$1 == "isf" && $2 == "tail_c" { c = $3 } $1 == "isf" && $2 == "tail_swing" { s = $3 - $4 } END { if (c > 0 && s > 0) printf "%.5e", c * s }' ring_isf.log)
  [ -n "$tap_qmax" ] && [ -n "$tail_qmax" ] || fail "ring_isf.sp gave no node capacitance or swing"

  # doubled kicks must double the shift
  for kind in tap tail; do
    value=$(awk -v k=$kind '$1 == "linearity" && $2 == k { print $3 }' ring_kicks.txt)
    [ -n "$value" ] || fail "no linearity figure for the $kind kicks"
    echo "ring_kick_linearity_$kind = $value"
    awk -v r=$value 'BEGIN { exit !(r > 1.94 && r < 2.06) }' || fail "doubling the $kind kicks moved the shift by $value times, not 2 within 3 %"
  done

  # device noise over the cycle
  ring_bias_points $first > ring_bias.txt || fail "no bias points from the reference run"
  ring_source_deck $vctrl
  simulate ring_source.sp
  rm -f ring_node.txt ring_current.txt ring_isf.txt
  ring_kind_figures tap 8 $tap_qmax || fail "the tap's noise figures failed"
  ring_kind_figures tail 4 $tail_qmax || fail "the tail's noise figures failed"

  {
    awk '$1 == "ring_hz" { print }' ring_kicks.txt
    echo "table ring_node kind count q_max_c gamma_rms gamma_dc"
    cat ring_node.txt
    echo "end"
    echo "table ring_current kind freq_hz white_a2_per_hz flicker_a2_per_hz"
    cat ring_current.txt
    echo "end"
  } >> "$out"
}
