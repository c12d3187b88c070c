#!/bin/bash
# Seeded-noise transient of the free-running ring against the impulse-sensitivity estimate, at tt
# Usage: bash benches/jitter_check.sh [FOLDER]. Without FOLDER it runs the model bench at tt for
# the parameters and decks, then ring_noise, in a new folder under build/. A FOLDER given must hold
# params.txt, header.spice, cells.spice and a finished ring_noise run (ring_isf.txt, ring_kicks.txt).
set -euo pipefail

root=$PWD
signoff=${SIGNOFF:-signoff}
model=$root/build/model/labon_model
vdd=1.8

fail() { echo "jitter_check: $*" >&2; exit 1; }

deck_head() {
  echo "$1"
  echo ".include $header"
  echo ".include $netlist"
  echo ".options method=trap"
}

simulate() {
  local deck=$1 log=${1%.sp}.log
  /usr/bin/time -f "%U %S" -o "${deck%.sp}.time" ngspice -b "$deck" > "$log" 2>&1 || fail "ngspice failed on $deck (see $log)"
  if grep -qiE '^(error|.*fatal)|measure.*failed|no such vector|timestep too small|aborted|interrupted due to error' "$log"; then
    fail "ngspice reported an error in $deck (see $log)"
  fi
  echo "${deck%.sp}_cpu_s = $(awk '{ printf "%.0f", $1 + $2 }' "${deck%.sp}.time")"
}

[ -x "$model" ] || fail "$model is not built (make model)"
source "$root/benches/model/noise_ring.sh"

# parameters and the ring's noise figures
if [ $# -ge 1 ]; then
  dir=$(cd "$1" && pwd)
  cd "$dir"
  for file in params.txt header.spice cells.spice ring_isf.txt ring_kicks.txt; do
    [ -s "$file" ] || fail "$dir has no $file"
  done
else
  mkdir -p "$root/build"
  dir=$(mktemp -d "$root/build/jitter.XXXXXX")
  "$signoff" sim signoff/labon.toml model --corner tt --out "$dir/model" > "$dir/model.log" 2>&1 || true
  params=$(find "$dir/model" -name params.txt -path "*/model/*")
  [ "$(echo "$params" | wc -w)" = 1 ] && [ -s "$params" ] || fail "the model bench wrote no parameter file (see $dir/model.log)"
  cp "$params" "$(dirname "$params")/header.spice" "$(dirname "$params")/cells.spice" "$dir/"
  cd "$dir"
  header=$dir/header.spice netlist=$dir/cells.spice
  ring_noise ring_lines.txt
fi
header=$dir/header.spice
netlist=$dir/cells.spice

# Every tap and tail gets a white current source of its kind's cycle-mean floor, scaled in
# amplitude by scale so the accumulated jitter stands well above the fixed step's crossing error
# of some 50 fs. Samples are held for 50 ps, flat within 5 % to the third harmonic. The draws are
# fixed without a seed here: 'set rndseed' in the control section and an '.options seed' after the
# header's both left them unchanged, so the deck sets neither.
scale=10
hold=50e-12
cycles=${JITTER_CYCLES:-700}
skip=100
read -r band vctrl < <(ring_lock_point)
period=$(awk '$1 == "fref_hz" { printf "%.6g", 1 / (16 * $2) }' params.txt)
f0=$(awk '$1 == "ring_hz" { print $2 }' ring_kicks.txt)
[ -n "$f0" ] || fail "no ring_hz in ring_kicks.txt"
tap_white=$(awk '$1 == "tap" { print $6 }' ring_isf.txt)
tail_white=$(awk '$1 == "tail" { print $6 }' ring_isf.txt)
[ -n "$tap_white" ] && [ -n "$tail_white" ] || fail "ring_isf.txt has no white floor for tap and tail"
sigma() { awk -v s=$1 -v h=$hold -v a=$scale 'BEGIN { printf "%.5e", a * sqrt(s / (2 * h)) }'; }

sources=""
for node in op0 on0 op1 on1 op2 on2 op3 on3; do
  sources+="Inoise_$node 0 $node dc 0 trrandom(2 $hold 0 {on * $(sigma $tap_white)} 0)"$'\n'
done
for stage in 0 1 2 3; do
  sources+="Inoise_tail$stage 0 xring.xs$stage.tail dc 0 trrandom(2 $hold 0 {on * $(sigma $tail_white)} 0)"$'\n'
done

tstop=$(awk -v t=$period -v n=$cycles 'BEGIN { printf "%.6g", n * t }')
tmax=$(awk -v t=$period 'BEGIN { printf "%.4g", t / 100 }')
cat > jitter.sp <<DECK
$(deck_head "labon ring accumulated jitter under seeded noise")
$(ring_circuit $band $vctrl)
.param on=0
$sources
.control
set num_threads=1
set wr_singlescale
* the same sources at zero amplitude first, so both runs share their breakpoints
tran $tmax $tstop 0 $tmax
let d = v(op1) - v(on1)
wrdata jitter_quiet.txt d
destroy all
alterparam on = 1
reset
tran $tmax $tstop 0 $tmax
let d = v(op1) - v(on1)
wrdata jitter_noisy.txt d
.endc
.end
DECK
simulate jitter.sp
ring_crossings jitter_quiet.txt > jitter_quiet.cross
ring_crossings jitter_noisy.txt > jitter_noisy.cross

# Measured: the variance of the offset's change over k cycles, offset = noisy less quiet crossing,
# fitted as a + c k / f0 over k = 5 to 60 from cycle skip on. Predicted, for white sources of
# one-sided PSD S on count nodes of each kind: L(df) = sum count Gamma_rms^2 S / (2 q_max^2
# (2 pi df)^2) with the raw Gamma (the sources are stationary), and sigma_t^2(dt) = c dt with
# c = L(df) df^2 / f0^2, so c = sum count Gamma_rms^2 S / (2 q_max^2 (2 pi f0)^2).
paste jitter_quiet.cross jitter_noisy.cross | awk -v skip=$skip -v f0=$f0 -v a=$scale '
  FILENAME == "ring_isf.txt" { predicted += a * a * $2 * $4 * $4 * $6 / (2 * $3 * $3 * (2 * 3.14159265358979 * f0) ^ 2); next }
  NF == 2 { offset[++n] = $2 - $1 }
  END {
    if (n < skip + 200) { print "jitter_check: only " n " crossings" > "/dev/stderr"; exit 1 }
    for (k = 5; k <= 60; k++) {
      sum = 0; square = 0; count = 0
      for (i = skip; i + k <= n; i++) { x = offset[i + k] - offset[i]; sum += x; square += x * x; count++ }
      variance = square / count - (sum / count) ^ 2
      printf "lag %d %.5e\n", k, variance
      x = k / f0; sx += x; sy += variance; sxx += x * x; sxy += x * variance; points++
    }
    measured = (points * sxy - sx * sy) / (points * sxx - sx * sx)
    printf "jitter_f0_hz = %.6e\n", f0
    printf "jitter_measured_c_s = %.4e\n", measured
    printf "jitter_predicted_c_s = %.4e\n", predicted
    printf "jitter_ratio = %.3f\n", measured / predicted
    printf "jitter_l_1mhz_dbc_predicted = %.2f\n", 10 * log(predicted * f0 * f0 / 1e12 / (a * a)) / log(10)
  }' ring_isf.txt - | tee jitter_result.txt
