#!/bin/bash
# Known answers for the ring noise measurement (benches/model/noise_ring.sh) on made-up runs
set -euo pipefail

root=$PWD
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work"
fail() { echo "$*" >&2; return 1; }
source "$root/benches/model/noise_ring.sh"
status=0
check() {
  local name=$1 got=$2 want=$3 tolerance=$4
  if awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN { d = g - w; if (d < 0) d = -d; exit !(g != "" && d <= t) }'; then
    echo "pass $name ($got)"
  else
    echo "FAIL $name: got '$got', want $want within $tolerance"; status=1
  fi
}

# crossings of a 1 GHz sine that starts at -0.2 of a cycle: rising at 0.2, 1.2, 2.2 ns
awk 'BEGIN { print "time d"; for (i = 0; i <= 3000; i++) { t = i * 1e-12; printf "%.6e %.9f\n", t, sin(2 * 3.14159265358979 * (t * 1e9 - 0.2)) } }' > wave.txt
ring_crossings wave.txt > wave.cross
check "first crossing" "$(sed -n 1p wave.cross)" 0.2e-9 1e-15
check "crossing count" "$(wc -l < wave.cross)" 3 0

# a bent edge on a 12.5 ps grid, through zero at 100.4625 ps: a straight line between the two
# nearest points reads it 66 fs early
awk 'BEGIN { print "time d"; for (i = 0; i <= 20; i++) { t = i * 12.5e-12; printf "%.6e %.12f\n", t, exp((t - 100.4625e-12) / 40e-12) - 1 } }' > bent.txt
check "bent crossing" "$(ring_crossings bent.txt)" 100.4625e-12 5e-15
sed -i '9s/.*/1.0e-10 -nan/' bent.txt
if ring_crossings bent.txt > /dev/null 2>&1; then echo "FAIL a garbled waveform passed"; status=1; else echo "pass garbled waveform fails"; fi

# Kicks on the bench's schedule into a 1 ns ring: slot s shifts the later crossings by
# (s + 1) x 10 fs, alternately late (taps) and early (tails); the doubled run twice that.
ring_kicks=20 ring_linear_kicks=8 ring_spacing=10
first=30e-9 period=1e-9
kick_period=$(awk -v t=$period 'BEGIN { printf "%.6g", (20 + 7 / 20) * t }')
awk -v first=$first -v kp=$kick_period -v tp=$period -v scale=1 '
  BEGIN {
    for (n = 1; n <= 460; n++) {
      t = n * tp + 0.3e-9; offset = 0
      for (s = 0; s < 40; s++) if (first + 2e-12 + int(s / 2) * kp + (s % 2) * 10 * tp < t) offset += (s % 2 ? -1 : 1) * (s + 1) * 1e-14
      printf "%.15e %.15e %.15e\n", t, t + offset, t + 2 * offset
    }
  }' > runs.txt
awk '{ print $1 }' runs.txt > ring_isf_ref.cross
awk '{ print $2 }' runs.txt > ring_isf_kick.cross
awk '{ print $3 }' runs.txt > ring_isf_double.cross
ring_isf_shifts $first $kick_period $period > shifts.txt || { echo "FAIL shifts: $(cat shifts.txt)"; status=1; }
check "ring_hz" "$(awk '$1 == "ring_hz" { print $2 }' shifts.txt)" 1e9 1e3
check "tap kick 0 shift" "$(awk '$1 == "kick" { print $4; exit }' shifts.txt)" 1e-14 1e-17
check "tail kick 0 shift" "$(awk '$1 == "kick" && $2 == "tail" { print $4; exit }' shifts.txt)" -2e-14 1e-17
check "tap kick 0 phase" "$(awk '$1 == "kick" { print $3; exit }' shifts.txt)" 0.702 0.001
check "tap kick 0 gamma" "$(awk '$1 == "kick" { print $5; exit }' shifts.txt)" -0.006283 0.00001
check "tap linearity" "$(awk '$1 == "linearity" && $2 == "tap" { print $3 }' shifts.txt)" 2 0.0001
check "tail linearity" "$(awk '$1 == "linearity" && $2 == "tail" { print $3 }' shifts.txt)" 2 0.0001

# Gamma = cos(2 pi x) at 20 even phases, white floor 1e-23 (1 + 0.8 cos(4 pi x)), flicker 1e-17 / f:
# gamma_rms is 0.7071 raw and sqrt(0.5 + 0.8 / 4) = 0.8367 folded, and a quarter-cycle slip in the
# folding would give 0.5477.
ring_phases=12
: > ring_kicks.txt
for k in $(seq 0 19); do
  awk -v k=$k 'BEGIN { x = k / 20; printf "kick tap %.5f 0 %.6f\n", x, cos(2 * 3.14159265358979 * x) }' >> ring_kicks.txt
done
write_spectra() {
  local j
  for (( j = 0; j < ring_phases; j++ )); do
    awk -v j=$j -v phases=$ring_phases 'BEGIN { white = 1e-23 * (1 + 0.8 * cos(4 * 3.14159265358979 * j / phases))
      for (i = 0; i <= 18; i++) { f = 1e3 * 10 ^ (i / 3); printf "%.6e %.6e\n", f, sqrt(white + 1e-17 / f) } }' > ring_noise_tap_$j.txt
  done
}
write_spectra
rm -f ring_node.txt ring_current.txt ring_isf.txt
ring_kind_figures tap 8 1e-13 || { echo "FAIL the figures of a clean case"; status=1; }
check "folded gamma_rms" "$(awk '{ print $4 }' ring_node.txt)" 0.8367 0.02
check "raw gamma_rms" "$(awk '{ print $4 }' ring_isf.txt)" 0.7071 0.005
check "raw gamma_dc" "$(awk '{ print $5 }' ring_isf.txt)" 0 0.002
check "mean white floor" "$(awk '{ print $6 }' ring_isf.txt)" 1e-23 2e-26
check "flicker at 1 kHz" "$(awk '$2 == 1000 { print $4 }' ring_current.txt)" 1e-20 1e-22
check "table points" "$(wc -l < ring_current.txt)" 16 0

# a garbled spectrum and a missing one must fail
sed -i '5s/.*/1e4 nan-ish/' ring_noise_tap_3.txt
if ring_kind_figures tap 8 1e-13 2> /dev/null; then echo "FAIL a garbled spectrum passed"; status=1; else echo "pass garbled spectrum fails"; fi
write_spectra
rm ring_noise_tap_7.txt
if ring_kind_figures tap 8 1e-13 2> /dev/null; then echo "FAIL a missing spectrum passed"; status=1; else echo "pass missing spectrum fails"; fi
exit $status
