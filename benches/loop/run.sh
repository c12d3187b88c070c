#!/bin/bash
# Closed loop at one corner, in two runs: the settling run at N = 14 from a preset with a phase
# step, with the ring and prescaler behavioural and fitted to this corner's ring sweep, then ten
# reference cycles of the whole transistor loop at N = 16, started in lock, for count, correction
# and power. The same deck held open gives the ring's offset at the preset, with which the model
# replays the ten cycles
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

# common deck head: corner models, cells, loop wiring. KLU takes a quarter off the whole-loop
# decks' CPU at tt and leaves every figure the bench prints as it was; the ring sweeps gain nothing
# from it, so they keep the default solver
deck_head() {
  echo "$1"
  echo ".include $header"
  echo ".include $netlist"
  echo ".include $root/spice/labon_pll.sp"
  echo ".options method=trap klu"
}

vth=$(awk -v v=$vdd 'BEGIN {print v / 2}')
value() { awk -v k="$1" '$1 == k {print $3}' "$2"; }

# ring with its bias and its four tap loads at a list of (band, vctrl) points, in MHz
source "$root/benches/ring_sweep.sh"
sweep() { ring_sweep "$1" "labon loop preset sweep $1" "$2" "$3"; }

# every band at the window ends and vmid
sweep sweep "$(for k in 0 1 2 3 4 5 6 7; do echo -n "$k $k $k "; done)" "$(for k in 0 1 2 3 4 5 6 7; do echo -n "0.45 0.85 1.25 "; done)"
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

# the model's blocks at this corner, with the ring's curve from these sweeps
mkdir -p model
cat sweep.txt refine.txt > model/tuning.txt
(cd "$root" && SIGNOFF_DIR="$dir/model" LABON_TUNING="$dir/model/tuning.txt" bash benches/model/run.sh params) > model/params.out \
  || fail "the model's block measurements failed (see model/)"
grep '_cpu_s = ' model/params.out

# pump code as the logic's table sets it for each preset's band and count
"$model" analyse model/params.txt > model/analyse.txt || fail "the model's analysis failed (see model/analyse.txt)"
table_row() { awk -v n="$1" -v b="$2" '$1 == n && $2 == b && NF == 12 {print; found = 1} END {exit !found}' model/analyse.txt; }
row14=$(table_row 14 "$band14") || fail "the model's table has no row for N = 14 in band $band14"
row16=$(table_row 16 "$band16") || fail "the model's table has no row for N = 16 in band $band16"
code14=$(echo "$row14" | awk '{print $4}')

# The analysis' current is the detector's slope at zero charge, which only small errors see; a
# step of nanoseconds is taken up at the pump's DC current, the mean of UP and DN at the preset
icp14_ua=$(awk -v c="$code14" -v v="$vctrl14" '
  $1 == "table" { inside = ($2 == "pump") ; next }
  $1 == "end" { inside = 0; next }
  inside && $1 == c { n++; x[n] = $2; y[n] = ($3 + $4) / 2 }
  END {
    if (n < 2) exit 1
    for (i = 1; i < n; i++) if (v <= x[i + 1] || i == n - 1) break
    t = (v - x[i]) / (x[i + 1] - x[i]); if (t < 0) t = 0; if (t > 1) t = 1
    printf "%.4g\n", (y[i] + t * (y[i + 1] - y[i])) * 1e6
  }' model/params.txt) || fail "no pump current for code $code14 in model/params.txt"
code16=$(echo "$row16" | awk '{print $4}')

# supply, reference, pump code and the logic's static controls, shared by both loop decks
loop_sources() {
  local code=$1 ref_delay=$2
  cat <<SOURCES
Vdd vdd 0 {vdd}
Vref ref_src 0 pulse(0 {vdd} $ref_delay 200p 200p 9.8n 20n)
Rref ref_src ref_in 50
Cref ref_in 0 2p
Ven en 0 {vdd}
Vicp0 icp0 0 {$(( code & 1 ))*vdd}
Vicp1 icp1 0 {$(( (code >> 1) & 1 ))*vdd}
Vicp2 icp2 0 {$(( (code >> 2) & 1 ))*vdd}
Vhold hold 0 0
* the vmid tie (hsel = 4)
Vhsel0 hsel0 0 0
Vhsel1 hsel1 0 0
Vhsel2 hsel2 0 {vdd}
Vhsel3 hsel3 0 0
* div_rst for one reference cycle while the ring runs, as the logic holds it at close, so the
* prescaler has come to its stop before release
Vdivrst div_rst 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
SOURCES
}

# transistor loop deck: N, band, pump code, vctrl, first ref edge, length, and control lines
# to run after the transient
loop_deck() {
  local name=$1 m4=$2 a1=$3 a0=$4 band=$5 code=$6 vctrl=$7 ref_delay=$8 length=$9
  local b0=$(( band & 1 )) b1=$(( (band >> 1) & 1 )) b2=$(( (band >> 2) & 1 ))
  cat > $name.sp <<DECK
$(deck_head "labon transistor loop $name")
$(loop_sources "$code" "$ref_delay")
Vb0 b0 0 {$b0*vdd}
Vb1 b1 0 {$b1*vdd}
Vb2 b2 0 {$b2*vdd}
Vm4 m4 0 {$m4*vdd}
Va1 a1 0 {$a1*vdd}
Va0 a0 0 {$a0*vdd}
Vti ti5 0 {vdd}
Vtq tq5 0 {vdd}
* bias_fast low: the run starts in lock, long after the search
xpll ref_in en b0 b1 b2 m4 a0 a1 icp0 icp1 icp2 hold hsel0 hsel1 hsel2 hsel3 div_rst 0
+ 0 0 0 0 0 ti5 0 0 0 0 0 tq5
+ clk_i clk_q ref fb win_up win_dn dhi_i dhi_q vdd 0 labon_pll
Cli clk_i 0 100f
Clq clk_q 0 100f
.ic v(xpll.vcp)=$vctrl v(xpll.vctrl)=$vctrl v(xpll.xlpf.c2top)=$vctrl
+ v(xpll.op0)={vdd-0.35} v(xpll.on0)={vdd-0.6}
.save v(ref) v(fb) v(xpll.ck) v(xpll.vctrl) v(xpll.vcp) v(xpll.xlpf.c2top) i(vdd)
.control
set num_threads=1
tran 25p $length
${10:-}
set wr_singlescale
set wr_vecnames
wrdata $name.txt v(ref) v(fb) v(xpll.ck) v(xpll.vctrl) v(xpll.vcp) v(xpll.xlpf.c2top) i(vdd)
.endc
.end
DECK
}

# first rising mid-rail crossing of a wrdata column after a time, in ns
first_rise() {
  local file=$1 column=$2 after=$3
  awk -v vth="$vth" -v c=$column -v after=$after '
    NR > 1 && $1 > after {
      if (seen && last < vth && $c >= vth) { printf "%.6g\n", (t + (vth - last) / ($c - last) * ($1 - t)) * 1e9; found = 1; exit }
      t = $1; last = $c; seen = 1
    }
    END { if (!found) exit 1 }' "$file"
}

# Mean 20 to 80 % rising edge of ref and fb at the detector over CYCLES reference cycles, the
# last of them at the reference source's edge END (ns), as control lines that print
# PREFIX_ref_edge_ps and PREFIX_fb_edge_ps. Each edge is searched from 5 ns before its source edge.
edge_control() {
  local prefix=$1 end=$2 cycles=$3 k signal
  local low high
  low=$(awk -v v=$vdd 'BEGIN {print 0.2 * v}'); high=$(awk -v v=$vdd 'BEGIN {print 0.8 * v}')
  for signal in ref fb; do
    echo "let ${prefix}_${signal}_sum = 0"
    for (( k = 1; k <= cycles; k++ )); do
      local from=$(awk -v e="$end" -v k=$k -v f="$fref" 'BEGIN {printf "%.6g", e * 1e-9 - (k - 1) / f - 5e-9}')
      echo "meas tran ${signal}_low_$k when v($signal)=$low rise=1 td=$from"
      echo "meas tran ${signal}_high_$k when v($signal)=$high rise=1 td=$from"
      echo "let ${prefix}_${signal}_sum = ${prefix}_${signal}_sum + ${signal}_high_$k - ${signal}_low_$k"
    done
    echo "let ${prefix}_${signal}_edge_ps = ${prefix}_${signal}_sum / $cycles * 1e12"
    echo "echo \"${prefix}_${signal}_edge_ps = \$&${prefix}_${signal}_edge_ps\""
  done
}

# the edges a deck printed, as figures; a missing or unparsed one fails the bench
print_edges() {
  local prefix=$1 log=$2 signal figure
  for signal in ref fb; do
    figure=$(awk -v k="${prefix}_${signal}_edge_ps" '$1 == k && $2 == "=" && $3 ~ /^[0-9.eE+-]+$/ && $3 > 0 {print $3}' "$log")
    [ -n "$figure" ] || fail "no ${prefix} $signal edge in $log"
    echo "${prefix}_${signal}_edge_ps = $figure"
  done
}

# Settling run, N = 14. The transistor loop from preset to a settled tail takes past 30 CPU-minutes
# a corner, so the ring and prescaler run here as a phase integrator on this corner's measured
# f(vctrl), the model's own curve through the sweep points, while the counters, reference buffer,
# detector, pump, filter and bias stay transistors. The run is sized in reference cycles from the
# crossover wc = Icp R2 Kvco / N at the preset: the step falls inside the lock window within about
# 3 ln(step / window) / wc, and 40 locked cycles follow. The spur is read over the last 24 of
# them. The pump pulses there are still as long as the tail's phase error, so the ripple falls as
# the run goes on, and with 30 cycles the spur read 4 to 7 dB higher; the run keeps all 40.
step_ns=3.3
window_cycles=40
edge_cycles=4
r2_kohm=8.56
settle_cycles=$(awk -v s="$step_ns" -v n=14 -v kvco="$kvco14" -v icp="$icp14_ua" -v r2="$r2_kohm" -v f="$fref" -v w="$window_cycles" \
  'BEGIN { wc = icp * 1e-6 * r2 * 1e3 * kvco * 1e6 / n; c = 3 * log(s / 0.5) / wc * f; printf "%d\n", int(c) + 1 + w }')
echo "settle_run_cycles = $settle_cycles"

"$model" curve model/params.txt --band "$band14" --from "$(awk -v v=$vctrl14 'BEGIN {print v - 0.3}')" \
  --to "$(awk -v v=$vctrl14 'BEGIN {print v + 0.3}')" --points 61 > curve14.txt || fail "no model curve for band $band14"
curve=$(awk '{printf "%s%s, %s", (NR > 1 ? ", " : ""), $1, $2}' curve14.txt)
f14_hz=$("$model" curve model/params.txt --band "$band14" --from "$vctrl14" --to "$(awk -v v=$vctrl14 'BEGIN {print v + 1e-3}')" \
  --points 2 | awk 'NR == 1 {print $2}')

# Prescaler output and the transistor counters at N = 14 (M = 3, A = 2), counting from div_rst's
# release. As labon_presc45 does, pout rises once in reset, at 10 ns, and stays high until the
# release, so the counters clear. After it pout falls halfway to 14 / 3 cycles and rises as the
# phase passes 14 k / 3 for k >= 1, so labon_pcount's third pout edge raises fb at 14 cycles and
# every 14 after. The pout edges are evenly spaced, where the prescaler spaces them by 4 and 5 ck
# periods, which moves no fb edge.
# The tanh gain is 25, so pout's edge spans several 50 ps steps. At 100, as the old fb source
# had it, the step grid moved fb's delay behind the counters in a sawtooth of about 23 ps.
behavioural_divider() {
  cat <<DIVIDER
Vpre pre 0 pwl(0 0 10n 0 10.1n {vdd})
Bpout pouts 0 V = v(pre) * (1 - 0.5 * (1 - tanh(25 * sin(6.2831853 * 3 * v(ph) / 14))) * 0.5 * (1 + tanh(20 * (v(ph) - 1))))
Rpout pouts pout 200
Vm4 m4 0 0
Va0 a0 0 0
Va1 a1 0 {vdd}
xpcount pout m4 div_rst fb vdd 0 labon_pcount
xscount pout a0 a1 fb div_rst mc vdd 0 labon_scount
DIVIDER
}

# First edges at the detector, with the ring held at the preset's frequency: fb's after release
# carries the counters' delay, and ref's first through labon_refbuf, which starts from its
# operating point as in the settling run, carries the buffer's. The settling run's reference is
# moved by the difference, so that fb leads by the step at the detector's inputs.
fb14_estimate_ns=$(awk -v f="$f14_hz" 'BEGIN {printf "%.6g", 20.05 + 14 / f * 1e9}')
trial_delay_ns=$(awk -v t="$fb14_estimate_ns" -v s="$step_ns" 'BEGIN {printf "%.6g", t + s}')
cat > first14.sp <<DECK
$(deck_head "labon loop settling run's first edges")
$(loop_sources "$code14" "${trial_delay_ns}n")
xrefbuf ref_in ref vdd 0 labon_refbuf
xpfd ref fb up upb dn dnb win_up win_dn vdd 0 labon_pfd
xdeti ref 0 dhi_i vdd 0 labon_dutydet
xdetq ref 0 dhi_q vdd 0 labon_dutydet
Bring 0 ph I = v(div_rst) < {vdd/2} ? $f14_hz : 0
Cph ph 0 1
$(behavioural_divider)
.ic v(ph)=0
.control
set num_threads=1
tran 10p $(awk -v t="$trial_delay_ns" 'BEGIN {printf "%.4gn", t + 2}') 0 20p
meas tran tfb when v(fb)=$vth rise=1
meas tran tref when v(ref)=$vth rise=1
let first_fb_ns = tfb * 1e9
let first_ref_ns = tref * 1e9
echo "first_fb_ns = \$&first_fb_ns"
echo "first_ref_ns = \$&first_ref_ns"
.endc
.end
DECK
simulate first14.sp
first_value() { awk -v k="$1" '$1 == k && $3 ~ /^[0-9.eE+-]+$/ {print $3}' first14.log; }
fb14_ns=$(first_value first_fb_ns); first_ref_ns=$(first_value first_ref_ns)
[ -n "$fb14_ns" ] && [ -n "$first_ref_ns" ] || fail "no first fb or ref edge in first14"
echo "first_fb_n14_ns = $fb14_ns"
echo "counter_delay_n14_ns = $(awk -v t="$fb14_ns" -v e="$fb14_estimate_ns" 'BEGIN {printf "%.4g", t - e}')"
ref_delay=$(awk -v d="$trial_delay_ns" -v f="$fb14_ns" -v r="$first_ref_ns" -v s="$step_ns" 'BEGIN {printf "%.6gn", d + f + s - r}')
settle_end=$(awk -v d="${ref_delay%n}" -v c="$settle_cycles" -v f="$fref" 'BEGIN {printf "%.4gn", d + c / f * 1e9 + 1}')
cat > settle14.sp <<DECK
$(deck_head "labon loop settling run, behavioural ring and prescaler")
$(loop_sources "$code14" "$ref_delay")

* transistor blocks, wired as in labon_pll
xrefbuf ref_in ref vdd 0 labon_refbuf
xpfd ref fb up upb dn dnb win_up win_dn vdd 0 labon_pfd
xcp up upb dn dnb icp0 icp1 icp2 hold hsel0 hsel1 hsel2 hsel3 ib_cp vcp vdd 0 labon_cp
xlpf vcp vctrl 0 labon_lpf
xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
xdeti ref 0 dhi_i vdd 0 labon_dutydet
xdetq ref 0 dhi_q vdd 0 labon_dutydet
Rring ib_ring 0 20k
Rbufi ib_bufi 0 20k
Rbufq ib_bufq 0 20k
Rdiv ib_div 0 20k
Rtap ib_tap 0 20k

* ring: gate load of the four stages' vctrl devices and their wire, then its phase in cycles on
* 1 F, counting from div_rst's release
Cvctrl vctrl 0 35f
Bring 0 ph I = v(div_rst) < {vdd/2} ? pwl(v(vctrl), $curve) : 0
Cph ph 0 1
Bosc osc 0 V = v(ph) + 0.5

* divider
$(behavioural_divider)

.ic v(vcp)=$vctrl14 v(vctrl)=$vctrl14 v(xlpf.c2top)=$vctrl14 v(ph)=0
.save v(ref) v(fb) v(osc) v(vctrl) v(vcp)
.control
set num_threads=1
tran 50p $settle_end 0 50p
$(edge_control settle "$(awk -v t="${settle_end%n}" -v f="$fref" 'BEGIN {print t - 1 - 1e9 / f}')" "$edge_cycles")
set wr_singlescale
set wr_vecnames
wrdata settle14.txt v(ref) v(fb) v(osc) v(vctrl)
.endc
.end
DECK
simulate settle14.sp
"$measure" lock settle14.txt --ref 'v(ref)' --fb 'v(fb)' --vco-phase 'v(osc)' --n 14 --vth "$vth" \
  --phase-out settle14.phase > lock14.txt || fail "lock measurement failed"
echo "# settling run (behavioural ring and prescaler): locked_cycles, static_phase_ps, spur_dbc, step_mismatch_pct"
print_edges settle settle14.log
echo "step_ps = $(head -1 settle14.phase | awk '{printf "%.1f", $2 * 1e12}')"

# the row bounds the static phase error's size; its sign is printed beside it
sed 's/^static_phase_ps = /static_phase_signed_ps = /' lock14.txt
awk '$1 == "static_phase_ps" { v = $3; printf "static_phase_ps = %.6g\n", v < 0 ? -v : v }' lock14.txt

# the reference edge reaches the PFD through the reference buffer
ref_edge=$(first_rise settle14.txt 2 0) || fail "no reference edge in settle14"
refbuf_ns=$(awk -v t="$ref_edge" -v from="${ref_delay%n}" 'BEGIN {printf "%.6g\n", t - from}')
echo "refbuf_delay_ns = $refbuf_ns"

# the model re-runs the same step from the same preset, with the blocks measured at this corner
"$model" step model/params.txt --n 14 --band "$band14" --icp-code "$code14" --vctrl "$vctrl14" --phase settle14.phase \
  --release 20.1e-9 || fail "the model's step run failed"

# spur over the final locked window only
last_ref=$(tail -1 settle14.phase | awk '{print $1}')
locked_from=$(awk '$1 == "locked_from_us" {print $3 * 1e-6}' lock14.txt)
[ -n "$locked_from" ] || fail "the N = 14 run never locks, so no spur is taken"
spur_from=$(awk -v a="$locked_from" -v b="$last_ref" -v w=24 -v f="$fref" 'BEGIN {s = b - w / f; print (s > a) ? s : a}')
"$measure" spur settle14.txt --sig 'v(vctrl)' --fref "$fref" --kvco "$(awk -v k=$kvco14 'BEGIN{print k*1e6}')" \
  --from "$spur_from" --to "$last_ref" || fail "spur measurement failed"

# first fb edge after div_rst in a transistor deck whose reference is held off: the prescaler
# stops in reset, so the edge lands within a VCO period of N periods after release, and the
# locked run places its reference from the edge measured here. The run ends half a nanosecond
# past N + 1 periods, which leaves room for fb's rise.
first_fb_edge() {
  local name=$1 m4=$2 a1=$3 a0=$4 band=$5 code=$6 vctrl=$7 n=$8 mhz=$9
  loop_deck $name $m4 $a1 $a0 "$band" "$code" "$vctrl" 1u "$(awk -v n=$n -v f=$mhz 'BEGIN {printf "%.4gn", 20.1 + (n + 1) * 1e3 / f + 0.5}')"
  simulate $name.sp
  first_rise $name.txt 3 20.1e-9 > $name.edge || fail "no fb edge after div_rst in $name"
}

# Transistor run, N = 16 at 800 MHz: started in lock, and ten reference cycles counted after the
# first fb edge, which follows div_rst and so has no count. Each edge's detector pulse must move
# vcp the way that corrects its phase error (up for a late fb) wherever that error is 60 ps or
# more; below it the pump's own charge per cycle (up to 1.7 fC over the corners, 60 ps of error
# at 28 uA) can outweigh it. At tt, where the row is judged, power is taken over the last eight
# cycles, only if each is locked and ck holds 800 MHz within 0.1 %; elsewhere the run may still
# be taking up the preset's frequency error at its end.
first_fb_edge first16 1 0 0 "$band16" "$code16" "$vctrl16" 16 "$(value freq_mhz preset800.txt)"
fb16_ns=$(cat first16.edge)
echo "first_fb_n16_ns = $fb16_ns"
late_ns=0.1
tran_cycles=10
ref_delay=$(awk -v t="$fb16_ns" -v d="$refbuf_ns" -v l="$late_ns" 'BEGIN {printf "%.5gn", t - d - l}')
# the run goes on half a cycle past its last reference edge, for the filter's charge after it
last_source_ns=$(awk -v d="${ref_delay%n}" -v c="$tran_cycles" -v f="$fref" 'BEGIN {printf "%.6g", d + c / f * 1e9}')
tran_end=$(awk -v t="$last_source_ns" -v f="$fref" 'BEGIN {printf "%.4gn", t + 0.5 / f * 1e9 + 2}')
loop_deck tran16 1 0 0 "$band16" "$code16" "$vctrl16" "$ref_delay" "$tran_end" "$(edge_control tran "$last_source_ns" "$edge_cycles")"
simulate tran16.sp
"$measure" lock tran16.txt --ref 'v(ref)' --fb 'v(fb)' --vco 'v(xpll.ck)' --n 16 --vth "$vth" \
  --phase-out tran16.phase > tran16.lock || fail "lock measurement of the transistor run failed"
echo "# transistor run (every block transistors, started in lock): tran_*, power_*"
echo "tran_judged_cycles = $(wc -l < tran16.phase)"
awk '$1 == "locked_cycles" {print "tran_locked_cycles = " $3}' tran16.lock
awk '{printf "# tran edge %d error_ps %.1f\n", NR - 1, $2 * 1e12}' tran16.phase
print_edges tran tran16.log
"$measure" kick tran16.txt --sig 'v(xpll.vcp)' --phase tran16.phase --least 60e-12 | sed 's/^/tran_/' \
  || fail "the transistor run's detector kicks could not be measured"

# In-loop slope: the filter's charge C1 vcp + C2 c2top + C3 vctrl gained over each reference
# cycle against that edge's phase error, fitted beside the same fit of the model's detector table
filter_value() {
  awk -v k="$1" '$1 == k && $2 + 0 > 0 {print $2; found = 1} END {exit !found}' model/params.txt \
    || fail "model/params.txt has no $1"
}
c1_f=$(filter_value c1_f); c2_f=$(filter_value c2_f); c3_f=$(filter_value c3_f)
"$measure" charge tran16.txt --vcp 'v(xpll.vcp)' --c2top 'v(xpll.xlpf.c2top)' --vctrl 'v(xpll.vctrl)' \
  --c1 "$c1_f" --c2 "$c2_f" --c3 "$c3_f" --phase tran16.phase > charges.txt \
  || fail "the transistor run's filter charge could not be measured"
awk '{printf "# tran edge %d charge_fc %.3f\n", NR - 1, $2 * 1e15}' charges.txt
"$model" inloop model/params.txt charges.txt --code "$code16" || fail "the model's in-loop comparison failed (see charges.txt)"

# Open run, N = 16: the same deck with the loop held open over the first five of the judged
# cycles, for the ring's frequency at the preset. The reference stays off and div_rst stays high,
# so neither the detector nor the pump moves vcp. Hold stays low, because the tie would drive vcp
# to a ladder tap and off the preset. With the band plates held the ring's frequency moves by
# under 60 ppm from the first half of the judged span to the second, so five cycles serve and the
# run ends at the span's middle.
first_ref=$(head -1 tran16.phase | awk '{print $1}')
last_ref=$(tail -1 tran16.phase | awk '{print $1}')
middle_ref=$(awk -v a="$first_ref" -v b="$last_ref" 'BEGIN {print (a + b) / 2}')
quarter_ref=$(awk -v a="$first_ref" -v b="$middle_ref" 'BEGIN {print (a + b) / 2}')
open_end=$(awk -v t="$middle_ref" 'BEGIN {printf "%.4gn", t * 1e9 + 2}')
loop_deck open16 1 0 0 "$band16" "$code16" "$vctrl16" 1u "$open_end"
grep -q '^Vdivrst div_rst 0 ' open16.sp || fail "the loop deck has no div_rst source to hold"
sed -i 's/^Vdivrst div_rst 0 .*/Vdivrst div_rst 0 {vdd}/' open16.sp
simulate open16.sp
open_ppm() {
  "$measure" freq open16.txt --sig 'v(xpll.ck)' --vth "$vth" --from "$1" --to "$2" \
    | awk -v n=16 -v f="$fref" '$1 == "freq_mhz" {printf "%.1f\n", ($3 * 1e6 / (n * f) - 1) * 1e6; found = 1} END {exit !found}'
}
offset_ppm=$(open_ppm "$first_ref" "$middle_ref") || fail "no ring frequency in the open run"
early_ppm=$(open_ppm "$first_ref" "$quarter_ref") || fail "no ring frequency over the open run's first half"
late_ppm=$(open_ppm "$quarter_ref" "$middle_ref") || fail "no ring frequency over the open run's second half"
echo "# open run: the ring at the preset against 800 MHz, $early_ppm ppm over its first half, $late_ppm ppm over its second"
echo "preset_offset_ppm = $offset_ppm"

# the model replays the transistor run from its preset, its ring moved by the measured offset
"$model" step model/params.txt --n 16 --band "$band16" --icp-code "$code16" --vctrl "$vctrl16" --phase tran16.phase \
  --release 20.1e-9 --offset-ppm "$offset_ppm" > replay16.txt || fail "the model's replay of the transistor run failed"
grep '^#' replay16.txt
grep -q '^step_mismatch_pct = ' replay16.txt || fail "the model's replay printed no mismatch"
sed -n 's/^step_mismatch/tran_mismatch/p' replay16.txt

if [ "${SIGNOFF_CORNER:-}" = tt ]; then
  "$measure" locked-power tran16.txt --current 'i(vdd)' --vdd "$vdd" --ref 'v(ref)' --fb 'v(fb)' --vco 'v(xpll.ck)' \
    --n 16 --vth "$vth" --fref "$fref" --cycles 8 --tolerance 1e-3 \
    || fail "no power figure: the N = 16 transistor run is not locked at 800 MHz over its last eight cycles"
else
  echo "loop: no power figure at ${SIGNOFF_CORNER:-this corner}; power is judged at tt" >&2
fi

echo "preset_band_n14 = $band14"
echo "preset_vctrl_n14 = $vctrl14"
echo "preset_band_n16 = $band16"
echo "preset_vctrl_n16 = $vctrl16"
echo "kvco_mhz_per_v = $kvco14"
echo "icp_code_n14 = $code14"
echo "icp_code_n16 = $code16"
echo "loop_wall_s = $(( SECONDS - start ))"
record_cpu; echo "loop_cpu_s = $(recorded_cpu)"
