#!/bin/bash
# Transistor loop at one corner: find the band and vctrl for 700 and 800 MHz, close the loop at
# N = 14 from that preset with a phase step, then a short locked run at N = 16 for power
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/meas/labon_measure
model=$root/build/model/labon_model
fref=50e6
[ -x "$measure" ] || { echo "loop: $measure is not built (make meas)" >&2; exit 1; }
[ -x "$model" ] || { echo "loop: $model is not built (make model)" >&2; exit 1; }
cd "$dir"
start=$SECONDS

fail() { echo "loop: $*" >&2; exit 1; }

# CPU seconds of everything this script has waited for so far; times must run in this
# shell, because a subshell starts its own count at zero
record_cpu() { times > cpu.txt; }
recorded_cpu() {
  awk 'NR == 2 { gsub("s", "", $1); gsub("s", "", $2); split($1, user, "m"); split($2, kernel, "m");
    printf "%.0f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' cpu.txt
}

# run one deck and print its CPU time; any ngspice error fails the bench
simulate() {
  local deck=$1 before
  record_cpu; before=$(recorded_cpu)
  ngspice -b "$deck" > "${deck%.sp}.log" 2>&1 || fail "ngspice failed on $deck (see ${deck%.sp}.log)"
  if grep -qiE '^(error|.*fatal)' "${deck%.sp}.log"; then fail "ngspice reported an error in $deck"; fi
  record_cpu; echo "${deck%.sp}_cpu_s = $(( $(recorded_cpu) - before ))"
}

# common deck head: corner models, cells, loop wiring
deck_head() {
  echo "$1"
  echo ".include $header"
  echo ".include $netlist"
  echo ".include $root/spice/labon_pll.sp"
  echo ".options method=trap"
}

# ring with its bias and its four tap loads at a list of (band, vctrl) points, in MHz
source "$root/benches/ring_sweep.sh"
sweep() { ring_sweep "$1" "labon loop preset sweep $1" "$2" "$3"; }

# every band at the window ends and vmid
sweep sweep "$(for k in 0 1 2 3 4 5 6 7; do echo -n "$k $k $k "; done)" "$(for k in 0 1 2 3 4 5 6 7; do echo -n "0.45 0.85 1.25 "; done)"
value() { awk -v k="$1" '$1 == k {print $3}' "$2"; }
"$measure" preset sweep.txt --target 700 > coarse700.txt || fail "no band holds 700 MHz"
"$measure" preset sweep.txt --target 800 > coarse800.txt || fail "no band holds 800 MHz"

# the chosen bands again, 60 mV either side of the first guess, so the preset holds its target
guess() { awk -v v="$(value vctrl $1)" -v d="$2" 'BEGIN {printf "%.4f", v + d}'; }
band700=$(value band coarse700.txt); band800=$(value band coarse800.txt)
sweep refine "$band700 $band700 $band700 $band800 $band800 $band800" \
  "$(guess coarse700.txt -0.06) $(guess coarse700.txt 0) $(guess coarse700.txt 0.06) $(guess coarse800.txt -0.06) $(guess coarse800.txt 0) $(guess coarse800.txt 0.06)"
"$measure" preset refine.txt --target 700 --vmid "$(value vctrl coarse700.txt)" > preset700.txt || fail "refined sweep misses 700 MHz"
"$measure" preset refine.txt --target 800 --vmid "$(value vctrl coarse800.txt)" > preset800.txt || fail "refined sweep misses 800 MHz"
band14=$(value band preset700.txt); vctrl14=$(value vctrl preset700.txt); kvco14=$(value kvco_mhz_per_v preset700.txt)
band16=$(value band preset800.txt); vctrl16=$(value vctrl preset800.txt)

# loop deck: N, band, vctrl, first ref edge, length
loop_deck() {
  local name=$1 m4=$2 a1=$3 a0=$4 band=$5 vctrl=$6 ref_delay=$7 length=$8
  local b0=$(( band & 1 )) b1=$(( (band >> 1) & 1 )) b2=$(( (band >> 2) & 1 ))
  cat > $name.sp <<DECK
$(deck_head "labon transistor loop $name")
Vdd vdd 0 {vdd}
Vref ref_src 0 pulse(0 {vdd} $ref_delay 200p 200p 9.8n 20n)
Rref ref_src ref_in 50
Cref ref_in 0 2p
Ven en 0 {vdd}
Vb0 b0 0 {$b0*vdd}
Vb1 b1 0 {$b1*vdd}
Vb2 b2 0 {$b2*vdd}
Vm4 m4 0 {$m4*vdd}
Va1 a1 0 {$a1*vdd}
Va0 a0 0 {$a0*vdd}
Vicp0 icp0 0 {$(( icp_code & 1 ))*vdd}
Vicp1 icp1 0 {$(( (icp_code >> 1) & 1 ))*vdd}
Vicp2 icp2 0 {$(( (icp_code >> 2) & 1 ))*vdd}
Vhold hold 0 0
Vhsel0 hsel0 0 {vdd}
Vhsel1 hsel1 0 0
* div_rst for one reference cycle while the ring runs, as the logic holds it at close, so the
* prescaler has come to its stop before release
Vdivrst div_rst 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vti ti5 0 {vdd}
Vtq tq5 0 {vdd}
xpll ref_in en b0 b1 b2 m4 a0 a1 icp0 icp1 icp2 hold hsel0 hsel1 div_rst
+ 0 0 0 0 0 ti5 0 0 0 0 0 tq5
+ clk_i clk_q ref fb win_up win_dn dhi_i dhi_q vdd 0 labon_pll
Cli clk_i 0 100f
Clq clk_q 0 100f
.ic v(xpll.vcp)=$vctrl v(xpll.vctrl)=$vctrl v(xpll.xlpf.c2top)=$vctrl
+ v(xpll.op0)={vdd-0.35} v(xpll.on0)={vdd-0.6}
.save v(ref) v(fb) v(xpll.ck) v(xpll.vctrl) v(xpll.vcp) i(vdd)
.control
set num_threads=1
tran 25p $length
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(ref) v(fb) v(xpll.ck) v(xpll.vctrl) i(vdd)
.endc
.end
DECK
}

# Run lengths in reference cycles. The crossover wc = Icp R2 Kvco / N comes from the measured
# Kvco at the preset, with R2 and the pump code's current as designed. The step falls inside the
# lock window within about 3 ln(step / window) / wc (20 cycles at ff, where the overshoot is
# largest), and a window of 24 locked cycles follows it.
icp_code=3
icp_ua=36
r2_kohm=8.56
step_ns=3.3
window_cycles=24
settle_cycles=$(awk -v s="$step_ns" -v n=14 -v kvco="$kvco14" -v icp="$icp_ua" -v r2="$r2_kohm" -v f="$fref" -v w="$window_cycles" \
  'BEGIN { wc = icp * 1e-6 * r2 * 1e3 * kvco * 1e6 / n; c = 3 * log(s / 0.5) / wc * f; printf "%d\n", int(c) + 1 + w }')
echo "settle_run_cycles = $settle_cycles"

# first rising mid-rail crossing of a wrdata column after a time, in ns
first_rise() {
  local file=$1 column=$2 after=$3
  awk -v vth="$(awk -v v=$vdd 'BEGIN {print v / 2}')" -v c=$column -v after=$after '
    NR > 1 && $1 > after {
      if (seen && last < vth && $c >= vth) { printf "%.6g\n", (t + (vth - last) / ($c - last) * ($1 - t)) * 1e9; found = 1; exit }
      t = $1; last = $c; seen = 1
    }
    END { if (!found) exit 1 }' "$file"
}

# first fb edge after div_rst in a deck whose reference is held off: the prescaler stops in
# reset, so the edge lands within a VCO period of N periods after release, and each run places
# its reference from the edge measured here (NAME.edge, in ns) rather than from the nominal time
first_fb_edge() {
  local name=$1 m4=$2 a1=$3 a0=$4 band=$5 vctrl=$6 n=$7 mhz=$8
  loop_deck $name $m4 $a1 $a0 "$band" "$vctrl" 1u "$(awk -v n=$n -v f=$mhz 'BEGIN {printf "%.4gn", 20.1 + n * 1e3 / f + 4}')"
  simulate $name.sp
  first_rise $name.txt 3 20.1e-9 > $name.edge || fail "no fb edge after div_rst in $name"
}

# N = 14: the first reference edge at the planned step after the measured first fb edge
first_fb_edge first14 0 1 0 "$band14" "$vctrl14" 14 "$(value freq_mhz preset700.txt)"
fb14_ns=$(cat first14.edge)
echo "first_fb_n14_ns = $fb14_ns"
ref_delay=$(awk -v t="$fb14_ns" -v s="$step_ns" 'BEGIN {printf "%.5gn", t + s}')
settle_end=$(awk -v d="${ref_delay%n}" -v c="$settle_cycles" -v f="$fref" 'BEGIN {printf "%.4gn", d + c / f * 1e9 + 1}')
loop_deck loop14 0 1 0 "$band14" "$vctrl14" "$ref_delay" "$settle_end"
simulate loop14.sp
"$measure" lock loop14.txt --ref 'v(ref)' --fb 'v(fb)' --vco 'v(xpll.ck)' --n 14 --vth "$(awk -v v=$vdd 'BEGIN{print v/2}')" \
  --phase-out loop14.phase > lock14.txt || fail "lock measurement failed"
echo "step_ps = $(head -1 loop14.phase | awk '{printf "%.1f", $2 * 1e12}')"

# the row bounds the static phase error's size; its sign is printed beside it
sed 's/^static_phase_ps = /static_phase_signed_ps = /' lock14.txt
awk '$1 == "static_phase_ps" { v = $3; printf "static_phase_ps = %.6g\n", v < 0 ? -v : v }' lock14.txt

# the model re-runs the same step from the same preset, with the blocks measured at this corner
# and the ring's curve from this bench's own sweeps
mkdir -p model
cat sweep.txt refine.txt > model/tuning.txt
(cd "$root" && SIGNOFF_DIR="$dir/model" LABON_TUNING="$dir/model/tuning.txt" bash benches/model/run.sh params) > model/params.out \
  || fail "the model's block measurements failed (see model/)"
grep '_cpu_s = ' model/params.out
"$model" step model/params.txt --n 14 --band "$band14" --icp-code "$icp_code" --vctrl "$vctrl14" --phase loop14.phase \
  --release 20.1e-9 || fail "the model's step run failed"

# spur over the final locked window only
last_ref=$(tail -1 loop14.phase | awk '{print $1}')
locked_from=$(awk '$1 == "locked_from_us" {print $3 * 1e-6}' lock14.txt)
[ -n "$locked_from" ] || fail "the N = 14 run never locks, so no spur is taken"
spur_from=$(awk -v a="$locked_from" -v b="$last_ref" -v w="$window_cycles" -v f="$fref" 'BEGIN {s = b - w / f; print (s > a) ? s : a}')
"$measure" spur loop14.txt --sig 'v(xpll.vctrl)' --fref "$fref" --kvco "$(awk -v k=$kvco14 'BEGIN{print k*1e6}')" \
  --from "$spur_from" --to "$last_ref" || fail "spur measurement failed"

# N = 16 at 800 MHz for power, at tt only, where the power row is judged; started near
# alignment, and the figure is taken only over locked cycles at 800 MHz within 0.1 %
if [ "${SIGNOFF_CORNER:-}" = tt ]; then
  # the reference edge reaches the PFD through the reference buffer, whose delay the N = 14 run
  # shows; six cycles take up what is left of the preset's error, then the ten-cycle window
  ref_edge=$(first_rise loop14.txt 2 0) || fail "no reference edge in loop14"
  refbuf_ns=$(awk -v t="$ref_edge" -v from="${ref_delay%n}" 'BEGIN {printf "%.6g\n", t - from}')
  echo "refbuf_delay_ns = $refbuf_ns"
  first_fb_edge first16 1 0 0 "$band16" "$vctrl16" 16 "$(value freq_mhz preset800.txt)"
  fb16_ns=$(cat first16.edge)
  echo "first_fb_n16_ns = $fb16_ns"
  power_cycles=17
  echo "power_run_cycles = $power_cycles"
  ref_delay=$(awk -v t="$fb16_ns" -v d="$refbuf_ns" 'BEGIN {printf "%.5gn", t - d}')
  power_end=$(awk -v d="${ref_delay%n}" -v c="$power_cycles" -v f="$fref" 'BEGIN {printf "%.4gn", d + c / f * 1e9 + 1}')
  loop_deck power16 1 0 0 "$band16" "$vctrl16" "$ref_delay" "$power_end"
  simulate power16.sp
  "$measure" locked-power power16.txt --current 'i(vdd)' --vdd "$vdd" --ref 'v(ref)' --fb 'v(fb)' --vco 'v(xpll.ck)' \
    --n 16 --vth "$(awk -v v=$vdd 'BEGIN{print v/2}')" --fref "$fref" --cycles 10 --tolerance 1e-3 \
    || fail "no power figure: the N = 16 run is not locked at 800 MHz over its last 10 cycles"
else
  echo "loop: no power run at ${SIGNOFF_CORNER:-this corner}; power is judged at tt" >&2
fi

echo "preset_band_n14 = $band14"
echo "preset_vctrl_n14 = $vctrl14"
echo "kvco_mhz_per_v = $kvco14"
echo "icp_code = $icp_code"
echo "loop_wall_s = $(( SECONDS - start ))"
record_cpu; echo "loop_cpu_s = $(recorded_cpu)"
