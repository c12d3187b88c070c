#!/bin/bash
# Loop model at one corner: measure the blocks in small decks, write the model's parameter
# file, then bandwidth and phase margin over every N and band, and the lock time from cold start.
# With the argument "params" it stops once params.txt is written, for a bench that runs the model
# on its own transistor run; such a bench may give its own ring sweep in LABON_TUNING ("band vctrl
# freq_mhz" lines), and the ring decks are then not run again.
set -euo pipefail

mode=${1:-all}
[ "$mode" = all ] || [ "$mode" = params ] || { echo "model: unknown mode '$mode' (all or params)" >&2; exit 2; }

root=$PWD
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
model=$root/build/model/labon_model
[ -x "$model" ] || { echo "model: $model is not built (make model)" >&2; exit 1; }
cd "$dir"

fail() { echo "model: $*" >&2; exit 1; }

record_cpu() { times > cpu.txt; }
recorded_cpu() {
  awk 'NR == 2 { gsub("s", "", $1); gsub("s", "", $2); split($1, user, "m"); split($2, kernel, "m");
    printf "%.0f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' cpu.txt
}

# one ngspice run a deck; any error, failed measure or aborted analysis fails the bench
# A breakpoint (stop) pauses a run with 'simulation interrupted', so that line is no error here.
simulate() {
  local deck=$1 log=${1%.sp}.log before
  record_cpu; before=$(recorded_cpu)
  ngspice -b "$deck" > "$log" 2>&1 || fail "ngspice failed on $deck (see $log)"
  if grep -qiE '^(error|.*fatal)|measure.*failed|no such vector|timestep too small|aborted|interrupted due to error' "$log"; then
    fail "ngspice reported an error in $deck (see $log)"
  fi
  record_cpu; echo "${deck%.sp}_cpu_s = $(( $(recorded_cpu) - before ))"
}

deck_head() {
  echo "$1"
  echo ".include $header"
  echo ".include $netlist"
  echo ".options method=trap"
}

fref=50e6
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
window_low=0.45
window_mid=0.85
window_high=1.25

# ring f(vctrl): the loop bench's sweep, with its bias and four tap loads, in Hz here
source "$root/benches/ring_sweep.sh"
sweep() {
  ring_sweep "$1" "labon model ring sweep $1" "$2" "$3"
  awk '{ printf "%d %s %.6e\n", $1, $2, $3 * 1e6 }' "$1.txt" > "$1.hz" && mv "$1.hz" "$1.txt"
}

# the pump and the hold tie each on a bias block of their own, the other outputs into diodes
biased_pump() {
  cat <<SUBCKT
.subckt biased_pump up upb dn dnb c0 c1 c2 hold hsel0 hsel1 hsel2 hsel3 vcp vdd
xbias vdd ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
xdring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtap ib_tap ib_tap 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp up upb dn dnb c0 c1 c2 hold hsel0 hsel1 hsel2 hsel3 ib_cp vcp vdd 0 labon_cp
.ends
SUBCKT
}

# UP and DN current against vcp for every code; inside the control window the currents move by
# about 1 %, so a 0.2 V grid interpolates them to 0.1 % (0.6 % at 0.45 V, where DN starts to bend)
# One pump and bias serve both directions, UP on and then DN on at each code, because gmin stepping
# on two biased pumps side by side took more than twice as long. The currents agree to 1e-10.
pump_deck() {
  local control="" code bit
  for code in 0 1 2 3 4 5 6 7; do
    for bit in 0 1 2; do
      if (( (code >> bit) & 1 )); then control+="alter vc$bit = $vdd"$'\n'; else control+="alter vc$bit = 0"$'\n'; fi
    done
    control+="alter vup = $vdd
alter vupb = 0
alter vdn = 0
alter vdnb = $vdd
dc vclamp 0.3 1.5 0.2
let up = -i(vprobe)
wrdata pump${code}_up.txt up
alter vup = 0
alter vupb = $vdd
alter vdn = $vdd
alter vdnb = 0
dc vclamp 0.3 1.5 0.2
let down = i(vprobe)
wrdata pump${code}_down.txt down
"
  done
  cat > pump.sp <<DECK
$(deck_head "labon model pump currents")
* Plain Newton from the last point never converges on the bias block, so every point ended in
* gmin stepping after a hundred wasted iterations; start each in gmin stepping.
.options noopiter
Vdd vdd 0 {vdd}
Vclamp clamp 0 0.85
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vup up 0 0
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 0
$(biased_pump)
Vprobe clamp vcp 0
Xcp up upb dn dnb c0 c1 c2 0 0 0 vdd 0 vcp vdd biased_pump
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$control
.endc
.end
DECK
}

# both directions of a code side by side, as "vcp up down" under a header line
pump_tables() {
  local code
  for code in 0 1 2 3 4 5 6 7; do
    awk 'NR == FNR { if (FNR > 1) { v[FNR] = $1; up[FNR] = $2; points++ }; next }
      FNR == 1 { print "vcp up down"; next }
      { if (!(FNR in v) || v[FNR] != $1) exit 1; print v[FNR], up[FNR], $2; rows++ }
      END { if (points != 7 || rows != 7) exit 1 }' pump${code}_up.txt pump${code}_down.txt > pump$code.txt \
      || fail "pump.sp gave no matching UP and DN sweeps for code $code"
  done
}

# hold levels at every hsel code, and the tie's resistance at vmid (level 4) from a 10 uA load
# The hold pump has a deck of its own, because gmin stepping with the filter deck's ring and bias
# beside it took about ten times as long.
hold_deck() {
  local control="" level bit
  for level in 0 1 2 3 4 5 6 7 8; do
    for bit in 0 1 2 3; do
      if (( (level >> bit) & 1 )); then control+="alter vhs$bit = $vdd"$'\n'; else control+="alter vhs$bit = 0"$'\n'; fi
    done
    control+="op
let level = v(vcphold)
echo \"hold_level $level \$&level\"
"
    if [ $level = 4 ]; then
      control+="set free = \"\$&level\"
alter itie dc = 10u
op
let tie = (\$free - v(vcphold)) / 10u
echo \"hold_ohm \$&tie\"
alter itie dc = 0
"
    fi
  done
  cat > hold.sp <<DECK
$(deck_head "labon model hold tie")
* every operating point starts in gmin stepping, as in the pump deck
.options noopiter
Vdd vdd 0 {vdd}
Vhs0 hs0 0 0
Vhs1 hs1 0 0
Vhs2 hs2 0 0
Vhs3 hs3 0 0
$(biased_pump)
Xhold 0 vdd 0 vdd 0 0 0 vdd hs0 hs1 hs2 hs3 vcphold vdd biased_pump
Xholdf vcphold vctrlhold 0 labon_lpf
Itie vcphold 0 0
.control
set num_threads=1
$control
.endc
.end
DECK
}

# the filter's admittances
filter_deck() {
  local control="" band frequency
  for band in low:1k mid:10meg high:20meg; do
    frequency=${band#*:}; band=${band%:*}
    control+="ac lin 1 $frequency $frequency
let f = real(frequency)
let y = -i(vsc)
let r = i(vshort)
let h = v(vctrlop) / v(vcpop)
let yre = real(y)
let yim = imag(y)
let rre = real(r)
let rim = imag(r)
let hre = real(h)
let him = imag(h)
echo \"filter f_${band}_hz \$&f\"
echo \"filter y_${band}_re \$&yre\"
echo \"filter y_${band}_im \$&yim\"
echo \"filter r3_${band}_re \$&rre\"
echo \"filter r3_${band}_im \$&rim\"
echo \"filter h_${band}_re \$&hre\"
echo \"filter h_${band}_im \$&him\"
"
  done
  cat > filter.sp <<DECK
$(deck_head "labon model filter")
* every operating point starts in gmin stepping, as in the pump deck
.options noopiter

* filter with vctrl held at AC ground: input admittance and the current through R3
Vsc vcpsc 0 dc 0.85 ac 1
Xlsc vcpsc vctrlsc 0 labon_lpf
Vshort vctrlsc 0 dc 0.85

* filter with the ring's vctrl input on it, for C3 as the loop sees it
Vdd vdd 0 {vdd}
Vop vcpop 0 dc 0.85 ac 1
Xlop vcpop vctrlop 0 labon_lpf
xrbias vdd ib_ring rb_cp rb_bufi rb_bufq rb_div rb_tap vdd 0 labon_bias
Rrcp rb_cp 0 50k
Rrbufi rb_bufi 0 50k
Rrbufq rb_bufq 0 50k
Rrdiv rb_div 0 50k
Rrtap rb_tap 0 50k
xring vctrlop 0 vdd 0 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd 0 0 labon_ring

.control
set num_threads=1
$control
.endc
.end
DECK
}

# kit inverters behind 200 ohm, for the window deck's ref and fb
pfd_clock_driver() {
  cat <<SUBCKT
.subckt clkdrv in out vdd
Rs in g 200
XN out g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP out g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw out 0 10f
.ends
SUBCKT
}

# Detector and pump with the loop's own edges: the net charge into vcp per reference cycle against
# skew (fb edge less ref edge at the detector), one code, vcp held. ref comes through labon_refbuf
# from the loop's source, loaded by the detector and the two duty detectors, and fb through
# labon_pcount's own last stages with labon_scount's fb input on it, so the skew is set on ref's
# edges. Within 60 ps each skew holds for two cycles and the second is read; the pump's charge
# still moved by up to 0.055 fC from the first to the second at ff. Farther out, where that is
# under 1 % of the charge, one cycle is read.
detector_code=3
detector_vcp=0.9
detector_table_ps="-300 -240 -160 -80 -60 -50 -40 -30 -20 -10 0 10 20 30 40 50 60 80 160 240 300"
detector_heldout_ps="-200 -45 -13 13 45 200"
detector_offset_v="0.6 1.2"

# one line a cycle: skew in ps, vcp, and what the cycle is read for
# The code runs stop after the first six cycles, whose two probes near zero skew they read. The
# pump still settles from its operating point over those cycles (at ff a read there sat 0.1 fC off
# the later table), so the table's own run reads nothing in them and sweeps every skew after.
# After each vcp step the charge still moved by 0.06 fC from the second cycle to the third at ff,
# so three cycles settle there.
detector_code_cycles=6
detector_schedule() {
  local skew kind v
  echo "-10 $detector_vcp settle"
  echo "-10 $detector_vcp settle"
  echo "-10 $detector_vcp settle"
  echo "-10 $detector_vcp probe"
  echo "10 $detector_vcp settle"
  echo "10 $detector_vcp probe"
  { for skew in $detector_table_ps; do echo "$skew table"; done
    for skew in $detector_heldout_ps; do echo "$skew heldout"; done; } \
    | sort -k1,1n | while read -r skew kind; do
      if [ "${skew#-}" -le 60 ]; then echo "$skew $detector_vcp settle"; fi
      echo "$skew $detector_vcp $kind"
    done
  for v in $detector_offset_v; do
    echo "0 $v settle"
    echo "0 $v settle"
    echo "0 $v settle"
    echo "0 $v offset"
  done
}

# the loop's reference source, a 200 ps edge every 20 ns, each moved early by its cycle's skew
# (none with "fixed"); the edges count from the parameter shift
# labon_refbuf's input coupling settles over about a microsecond (its delay moves by 200 ps from
# a cold start at tt), so the source starts at the parameter start, which the deck sets so that
# the coupling capacitor begins near its steady charge, and falls half a cycle before the first edge.
edge_source() {
  local name=$1 node=$2 schedule=$3 fixed=${4:-}
  awk -v name="$name" -v node="$node" -v vdd="$vdd" -v fixed="$fixed" '
    BEGIN { printf "%s %s 0 pwl(0 {start} {shift-10n} {start} {shift-9.8n} 0", name, node }
    { t = (NR - 1) * 20e-9 - (fixed ? 0 : $1 * 1e-12)
      printf "\n+ {shift+%.6e} 0 {shift+%.6e} %s {shift+%.6e} %s {shift+%.6e} 0", t, t + 200e-12, vdd, t + 10e-9, vdd, t + 10.2e-9 }
    END { print ")" }' "$schedule"
}

# An input as the loop drives ref: the source behind 50 ohm and 2 pF into labon_refbuf, whose
# output also clocks both duty detectors
buffered_edge() {
  local node=$1 schedule=$2 fixed=${3:-}
  edge_source "V$node" "${node}_src" "$schedule" "$fixed"
  echo "R$node ${node}_src ${node}_in 50"
  echo "C$node ${node}_in 0 2p"
  echo "x${node}buf ${node}_in $node vdd 0 labon_refbuf"
  echo "x${node}deti $node 0 ${node}_dhi vdd 0 labon_dutydet"
  echo "x${node}detq $node 0 ${node}_dhq vdd 0 labon_dutydet"
}

# vcp steps to each offset level 5 ns before the first cycle there
detector_vcp_source() {
  awk -v v="$detector_vcp" 'BEGIN { printf "Vcp vcp 0 pwl(0 %s", v }
    $2 != v { t = (NR - 1) * 20e-9 - 5e-9; printf " {shift+%.6e} %s {shift+%.6e} %s", t, v, t + 1e-9, $2; v = $2 }
    END { print ")" }' "$1"
}

# Reads of a run, one cycle a window from 6.25 ns before its fb edge, where neither input moves.
# Times are taken from the window's start, because a measure holds about seven digits.
detector_reads() {
  local low high
  low=$(awk -v v="$vdd" 'BEGIN { print 0.2 * v }')
  high=$(awk -v v="$vdd" 'BEGIN { print 0.8 * v }')
  local schedule=$1 run=$2 cycles=${3:-0} cycle=0 skew v kind
  while read -r skew v kind; do
    if { [ "$run" = "$detector_code" ] && [ "$kind" != settle ] && [ "$kind" != probe ]; } \
      || { [ "$kind" = probe ] && [ "$run" != "$detector_code" ] && [ $cycle -lt "$cycles" ]; } \
      || { [ "$run" = identical ] && [ "$kind" = identical ]; }; then
      echo "let w = f0 + $cycle * 20n - 6.25n
let wend = w + 20n
meas tran tr trig at=\$&w targ v(ref) val=$half rise=1 td=\$&w
meas tran tf trig at=\$&w targ v(fb) val=$half rise=1 td=\$&w
meas tran q integ i(vcp) from=\$&w to=\$&wend
let skew = tf - tr
echo \"detector_cycle $run $cycle $kind $v $skew \$&skew \$&q\""
      if [ "$run" = "$detector_code" ] && [ "$kind" = table ] && [ "$skew" = 0 ]; then
        echo "meas tran tup trig at=\$&w targ v(up) val=$half rise=1 td=\$&w
meas tran tdn trig at=\$&w targ v(dn) val=$half rise=1 td=\$&w
meas tran tupfall trig at=\$&w targ v(up) val=$half fall=1 td=\$&w
meas tran tdnfall trig at=\$&w targ v(dn) val=$half fall=1 td=\$&w
let refdelay = tup - tr
let fbdelay = tdn - tf
let later = (tup + tdn + abs(tup - tdn)) / 2
let earlier = (tupfall + tdnfall - abs(tupfall - tdnfall)) / 2
let overlap = earlier - later
echo \"pfd_ref_delay_s \$&refdelay\"
echo \"pfd_fb_delay_s \$&fbdelay\"
echo \"pfd_reset_s \$&overlap\"
meas tran r20 trig at=\$&w targ v(ref) val=$low rise=1 td=\$&w
meas tran r80 trig at=\$&w targ v(ref) val=$high rise=1 td=\$&w
meas tran f20 trig at=\$&w targ v(fb) val=$low rise=1 td=\$&w
meas tran f80 trig at=\$&w targ v(fb) val=$high rise=1 td=\$&w
let refedge = (r80 - r20) * 1e12
let fbedge = (f80 - f20) * 1e12
echo \"detector_ref_edge_ps = \$&refedge\"
echo \"detector_fb_edge_ps = \$&fbedge\""
      fi
    fi
    cycle=$((cycle + 1))
  done < "$schedule"
}

# labon_pcount's fb stages as simulated: its last TSPC stage (yc to fbr) and its output stage (fbr
# to fb), read from the netlist, so the deck drives the detector from the divider's own devices
# without clocking the counter through every pout edge
fb_stage() {
  local lines
  lines=$(awk '/^\.subckt labon_pcount /{ on = 1; next } /^\.ends/{ on = 0 }
    on && /^(Xc3|Xo[12]|Cw_(nc5|fbr|fbrb|no1|fb) )/' "$netlist")
  [ "$(echo "$lines" | grep -c '^X')" = 9 ] || fail "labon_pcount's fb stages are not the nine devices this deck expects"
  echo ".subckt fb_stage yc pout rstb fb vdd vss"
  echo "$lines"
  echo ".ends fb_stage"
}

code_sources() {
  local code=$1
  echo "Vc0 c0 0 {$(( code & 1 ))*vdd}"
  echo "Vc1 c1 0 {$(( (code >> 1) & 1 ))*vdd}"
  echo "Vc2 c2 0 {$(( (code >> 2) & 1 ))*vdd}"
}

code_alters() {
  local code=$1 bit
  for bit in 0 1 2; do
    if (( (code >> bit) & 1 )); then echo "alter vc$bit = $vdd"; else echo "alter vc$bit = 0"; fi
  done
}

# One run at the table's code, then codes 0 and 7 over its first six cycles. The trap steps are
# held to trtol=1 and reltol=1e-4 with a 200 ps ceiling: the charges, small differences of UP and
# DN, came within 0.015 fC of a run at reltol=1e-5 and a 10 ps ceiling at tt, where trtol=2 left
# 0.026 fC and device bypass 0.055.
detector_deck() {
  local schedule=$1 cycles end code_end
  cycles=$(wc -l < "$schedule")
  end=$(( (cycles - 1) * 20 + 36 ))n
  code_end=$(( (detector_code_cycles - 1) * 20 + 36 ))n
  cat > detector.sp <<DECK
$(deck_head "labon model detector and pump with the loop's edges")
.options klu trtol=1 reltol=1e-4
Vdd vdd 0 {vdd}
.param shift=20.5n start={vdd/2}

* reference, as in the loop
$(buffered_edge ref "$schedule")

* fb from labon_pcount's own last stages, its clock held high so the TSPC stage acts as an
* inverter of yc, and labon_scount's fb input as in the loop. The counter itself is not clocked,
* because its eight pout edges a cycle took most of the deck's time points. fb stays high for half
* a cycle, where the loop's stays high for one prescaler period, so that its fall shares ref's
* time steps; both flops have long been reset by then.
$(fb_stage)
Vyc ycsrc 0 pulse({vdd} 0 20.3n 100p 100p 9.9n 20n)
Ryc ycsrc yc 2k
Cyc yc 0 2.5f
xfbstage yc vdd vdd fb vdd 0 fb_stage
xscount 0 0 0 fb 0 mc vdd 0 labon_scount

* detector into its pump on its own bias
$(code_sources $detector_code)
xpfd ref fb up upb dn dnb wu wd vdd 0 labon_pfd
$(biased_pump)
xcp up upb dn dnb c0 c1 c2 0 0 0 vdd 0 vcp vdd biased_pump
$(detector_vcp_source "$schedule")

.control
set num_threads=1

* the source's start level from the input stage's mean offset over the first cycle
tran 10p 44n 0 200p
meas tran tr0 when v(ref)=$half rise=1 td=3n
let tr1 = tr0 + 20n
meas tran inverted avg v(xrefbuf.b) from=\$&tr0 to=\$&tr1
meas tran input avg v(xrefbuf.a) from=\$&tr0 to=\$&tr1
let level = $half - inverted + input
echo "detector_start \$&level"
alterparam start = \$&level
reset

* the first ref edge moved to its skew from the first fb edge
tran 10p 24n 0 200p
meas tran tf0 trig at=3n targ v(fb) val=$half rise=1 td=3n
meas tran tr0 trig at=3n targ v(ref) val=$half rise=1 td=3n
let shifted = 20.5n + tf0 - tr0 - ($(awk 'NR == 1 { print $1 * 1e-12 }' "$schedule"))
echo "detector_shift \$&shifted"
alterparam shift = \$&shifted
reset

tran 10p $end 0 200p
meas tran f0 when v(fb)=$half rise=1 td=3n
$(detector_reads "$schedule" $detector_code)

$(if [ "$mode" = all ]; then for code in 0 7; do
  code_alters $code
  echo "tran 10p $code_end 0 200p"
  echo "meas tran f0 when v(fb)=$half rise=1 td=3n"
  detector_reads "$schedule" $code $detector_code_cycles
done; fi)
.endc
.end
DECK
}

# Both inputs from identical reference buffers and loads, three skews around zero at the table's
# code and vcp, for the share of the zero-skew charge that the loop's unequal edges add. The source
# starts at the level the loop-edge deck found for the same buffer and load.
identical_schedule() {
  local skew
  echo "-10 $detector_vcp settle"
  echo "-10 $detector_vcp settle"
  for skew in -10 0 10; do
    echo "$skew $detector_vcp settle"
    echo "$skew $detector_vcp identical"
  done
}

identical_deck() {
  local schedule=$1 level=$2 cycles end
  cycles=$(wc -l < "$schedule")
  end=$(( (cycles - 1) * 20 + 36 ))n
  cat > identical.sp <<DECK
$(deck_head "labon model detector and pump with identical edges")
.options klu trtol=1 reltol=1e-4
Vdd vdd 0 {vdd}
.param shift=20.5n start=$level

$(buffered_edge ref "$schedule")

$(buffered_edge fb "$schedule" fixed)

$(code_sources $detector_code)
xpfd ref fb up upb dn dnb wu wd vdd 0 labon_pfd
$(biased_pump)
xcp up upb dn dnb c0 c1 c2 0 0 0 vdd 0 vcp vdd biased_pump
Vcp vcp 0 $detector_vcp

.control
set num_threads=1
tran 10p $end 0 200p
meas tran f0 when v(fb)=$half rise=1 td=3n
$(detector_reads "$schedule" identical)
.endc
.end
DECK
}

# win_up against the fb lag behind ref, 0.3 to 1.9 ns in 0.2 ns steps; up and dn carry 10 fF
# for the pump's gates, because a pump and bias in each run would cost a CPU-minute; ref's edge
# comes at 1 ns and the flag is read 9 ns after it. A 30 ps ceiling sets the same flags as a
# 10 ps one at tt, ss and ff.
window_lags="0.3 0.5 0.7 0.9 1.1 1.3 1.5 1.7 1.9"
window_deck() {
  cat > window.sp <<DECK
$(deck_head "labon model phase detector window flag")
Vdd vdd 0 {vdd}
$(pfd_clock_driver)
.param lag=1n
Vr sr 0 pulse({vdd} 0 1n 60p 60p 10n 20n)
Vf sf 0 pulse({vdd} 0 {1n+lag} 60p 60p 6n 20n)
Xr sr ref vdd clkdrv
Xf sf fb vdd clkdrv
Xdut ref fb up upb dn dnb wu wd vdd 0 labon_pfd
Cup up 0 10f
Cupb upb 0 10f
Cdn dn 0 10f
Cdnb dnb 0 10f
.control
set num_threads=1
compose lags values $window_lags
let count = length(lags)
let k = 0
while k < count
  let lagnow = lags[k] * 1e-9
  alterparam lag = \$&lagnow
  reset
  tran 5p 10n 0 30p
  let vh = v(vdd)[0] / 2
  let n = length(time) - 1
  let flag = v(wu)[n] gt vh
  echo "window \$&lagnow \$&flag"
  destroy all
  let k = k + 1
end
.endc
.end
DECK
}

# divider: ck periods from div_rst release to the first fb edge for every N, and the delay from
# the last ck edge to that fb edge at N = 14; one divider, fb into a detector's fb input, reset
# while it runs, as the logic does at close
# The logic holds div_rst for a reference cycle (N ck periods), but the prescaler reaches its stop
# state within eight ck periods of any entry (up to five to state 001, three more to 111) and the
# counters clear on a pout edge on the way. So the reset lasts ten ck periods. Both of its edges
# move forward from 4 and 24 ns by whole ck periods, so the release meets ck at the same phase.
divider_deck() {
  cat > divider.sp <<DECK
$(deck_head "labon model divider")
Vdd vdd 0 {vdd}
.param fck=700e6 m4v=0 a1v=0 a0v=0 ton=4n toff=24n
Vck ckraw 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/fck-60p} {1/fck})
Rck ckraw cks 200
Xc1p ckn cks vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc1n ckn cks 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc2p ck ckn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xc2n ck ckn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_ck ck 0 5f
Vm4 m4 0 {m4v*vdd}
Va1 a1 0 {a1v*vdd}
Va0 a0 0 {a0v*vdd}
Vrst rst 0 pwl(0 0 {ton} 0 {ton+0.1n} {vdd} {toff} {vdd} {toff+0.1n} 0)
Xpre ck mc rst pout vdd 0 labon_presc45
Xpc pout m4 rst fb vdd 0 labon_pcount
Xsc pout a0 a1 fb rst mc vdd 0 labon_scount
Xpfd 0 fb up upb dn dnb wu wd vdd 0 labon_pfd
Cfb fb 0 5f
.control
set num_threads=1
compose ns values 12 13 14 15 16
compose m4s values 0 0 0 0 1
compose a1s values 0 0 1 1 0
compose a0s values 0 1 0 1 0
let k = 0
while k < 5
  let n = ns[k]
  let f = n * 50e6
  let m = m4s[k]
  let b1 = a1s[k]
  let b0 = a0s[k]
  let shift = floor(3n * f) / f
  let reset_on = 4n - shift
  let reset_off = reset_on + 10 / f
  let release = reset_off + 0.1n
  alterparam fck = \$&f
  alterparam m4v = \$&m
  alterparam a1v = \$&b1
  alterparam a0v = \$&b0
  alterparam ton = \$&reset_on
  alterparam toff = \$&reset_off
  reset

  * run until the first fb edge after release; a 30 ps ceiling moves that edge and the delay
  * by up to 7 ps from a 20 ps one, and no model figure with them
  stop when time > \$&release
  tran 30p 48n 0 30p
  delete all
  stop when fb > $half
  resume
  delete all

  let vh = v(vdd)[0] / 2
  meas tran tfb when v(fb)=\$&vh rise=1 td=\$&reset_off
  let first = (tfb - release) * f
  echo "divider_first \$&n \$&first"
  if n eq 14
    meas tran tck when v(ck)=\$&vh rise=last from=0 to=\$&tfb
    let delay = tfb - tck
    echo "divider_delay_s \$&delay"
  end
  destroy all
  let k = k + 1
end
.endc
.end
DECK
}

# block decks
value_of() { awk -v k="$1" '$1 == k { print $2; found = 1 } END { if (!found) exit 1 }' "$2" || fail "no $1 in $2"; }
pump_deck; simulate pump.sp; pump_tables
hold_deck; simulate hold.sp
filter_deck; simulate filter.sp
detector_schedule > detector_schedule.txt
detector_deck detector_schedule.txt; simulate detector.sp
grep -E '^detector_(ref|fb)_edge_ps = ' detector.log || fail "the detector deck printed no edges (see detector.log)"
# the checks on codes 0 and 7 and on identical edges serve the model bench's own rows only
if [ "$mode" = all ]; then
  identical_schedule > identical_schedule.txt
  identical_deck identical_schedule.txt "$(value_of detector_start detector.log)"; simulate identical.sp
else
  : > identical.log
fi
window_deck; simulate window.sp
divider_deck; simulate divider.sp

# parameter file, with the ring's curve from the tuning files given
grep '^filter ' filter.log | sed 's/^filter //' > filter.txt
window_lag=$(awk '$1 == "window" { if ($3 == 1 && !set) { set = 1; hi = $2 } else if ($3 == 0 && set) bad = 1; else if ($3 == 0) lo = $2 }
  END { if (!set || lo == "" || bad) exit 1; printf "%.4g\n", (lo + hi) / 2 }' window.log) \
  || fail "win_up does not switch once from clear to set over the lags $window_lags ns"
ref_delay=$(value_of pfd_ref_delay_s detector.log)
fb_delay=$(value_of pfd_fb_delay_s detector.log)
reset=$(value_of pfd_reset_s detector.log)

# detector rows as "run cycle kind vcp nominal_ps skew_s charge_c"
awk '$1 == "detector_cycle" { $1 = ""; sub(/^ /, ""); print }' detector.log identical.log > detector_cycles.txt
awk -v c=$detector_code '$1 == c && $3 == "table" { print $6, $7 }' detector_cycles.txt | sort -g > detector_table.txt
awk 'NR > 1 && ($1 <= skew || $2 <= charge) { bad = 1 } { skew = $1; charge = $2; rows++ }
  END { exit bad || rows != '"$(echo $detector_table_ps | wc -w)"' }' detector_table.txt \
  || fail "the detector's charge does not rise with skew over its $(echo $detector_table_ps | wc -w) table cycles (see detector_table.txt)"
awk -v c=$detector_code -v v=$detector_vcp '$1 == c && ($3 == "offset" || ($3 == "table" && $5 == 0)) { print $4, $6, $7 }' \
  detector_cycles.txt | sort -g > detector_offset.txt
[ "$(wc -l < detector_offset.txt)" = $(( $(echo $detector_offset_v | wc -w) + 1 )) ] || fail "the detector deck gave no cycle near zero skew at some vcp"
detector_icp=$(awk -v v=$detector_vcp 'NR > 1 && ($1 - v) ^ 2 < 1e-12 { printf "%.6e\n", ($2 + $3) / 2; found = 1 } END { exit !found }' \
  pump$detector_code.txt) || fail "the pump deck has no point at vcp $detector_vcp for code $detector_code"
{
  awk -v c=$detector_code '$1 == c && $3 == "heldout" { print "heldout", c, $4, $6, $7 }' detector_cycles.txt
  awk '($1 == 0 || $1 == 7) && $3 == "probe" { print "code", $1, $4, $6, $7 }' detector_cycles.txt
  awk -v c=$detector_code '$1 == "identical" { print "identical", c, $4, $6, $7 }' detector_cycles.txt
} > detector_checks.txt
awk '{ printf "# detector %s %s %.2f ps %.4f fC\n", $1, $3, $6 * 1e12, $7 * 1e15 }' detector_cycles.txt
write_params() {
  local output=$1; shift
  {
    echo "# labon model parameters at corner ${SIGNOFF_CORNER:-unknown}, written by benches/model/run.sh"
    echo "fref_hz $fref"
    echo "window_low_v $window_low"
    echo "window_high_v $window_high"
    "$model" filter filter.txt
    echo "pfd_reset_s $reset"
    echo "pfd_ref_delay_s $ref_delay"
    echo "pfd_fb_delay_s $fb_delay"
    # UP stays high for lag + fb delay - ref delay + reset at the lag that just sets the flag
    echo "pfd_window_s $(awk -v l=$window_lag -v f=$fb_delay -v r=$ref_delay -v o=$reset 'BEGIN { printf "%.4g", l + f - r + o }')"
    echo "divider_delay_s $(value_of divider_delay_s divider.log)"
    echo "hold_ohm $(value_of hold_ohm hold.log)"
    echo "table hold level vcp_v"
    awk '$1 == "hold_level" { print $2, $3 }' hold.log
    echo "end"
    echo "table divider_first n ck_periods"
    grep '^divider_first ' divider.log | awk '{ print $2, $3 }'
    echo "end"
    echo "table tuning band vctrl_v freq_hz"
    cat "$@" | sort -k1,1n -k2,2g
    echo "end"
    echo "table pump code vcp_v up_a down_a"
    for code in 0 1 2 3 4 5 6 7; do awk -v c=$code 'NR > 1 { print c, $1, $2, $3 }' pump$code.txt; done
    echo "end"
    echo "detector_code $detector_code"
    echo "detector_vcp_v $detector_vcp"
    echo "detector_icp_a $detector_icp"
    echo "table detector skew_s charge_c"
    cat detector_table.txt
    echo "end"
    echo "table detector_offset vcp_v skew_s charge_c"
    cat detector_offset.txt
    echo "end"
  } > "$output"
}

# every band at the window ends and vmid
if [ "$mode" = params ] && [ -n "${LABON_TUNING:-}" ]; then
  [ -s "$LABON_TUNING" ] || fail "LABON_TUNING names no tuning table: $LABON_TUNING"
  awk 'NF != 3 || $3 + 0 <= 0 { bad = 1 } { printf "%d %s %.6e\n", $1, $2, $3 * 1e6 } END { exit bad }' "$LABON_TUNING" \
    | sort -k1,1n -k2,2g -u > coarse.txt || fail "LABON_TUNING is not 'band vctrl freq_mhz' lines"
  : > fine.txt
else
sweep coarse "$(for k in 0 1 2 3 4 5 6 7; do echo -n "$k $k $k "; done)" \
  "$(for k in 0 1 2 3 4 5 6 7; do echo -n "$window_low $window_mid $window_high "; done)"

# Fine points go where the model reads the curve. Each segment is shaped by the points up to
# one either side of it, which lie within 0.3 V of a lock point on this grid, and a lock point
# moves by a few tens of mV between the coarse curve and the fine one, so every fine point
# within 0.35 V of a lock point on the coarse curve is taken, in the band of that lock point.
write_params coarse_params.txt coarse.txt
"$model" analyse coarse_params.txt > coarse_analyse.txt || fail "the analysis of the coarse sweep failed"
awk 'NF == 12 && $1 ~ /^[0-9]+$/ { print $2, $5 }' coarse_analyse.txt > lock_points.txt
[ -s lock_points.txt ] || fail "no band holds any of 600 to 800 MHz inside $window_low to $window_high V"
awk 'NR == FNR { band[NR] = $1; vctrl[NR] = $2; count = NR; next }
  { for (i = 1; i <= count; i++) if (band[i] == $1 && $2 >= vctrl[i] - 0.35 && $2 <= vctrl[i] + 0.35) { print; next } }' \
  lock_points.txt <(for band in 0 1 2 3 4 5 6 7; do for v in 0.55 0.70 1.00 1.15; do echo "$band $v"; done; done) > fine_points.txt
if [ -s fine_points.txt ]; then
  sweep fine "$(awk '{ printf "%s ", $1 }' fine_points.txt)" "$(awk '{ printf "%s ", $2 }' fine_points.txt)"
else
  : > fine.txt
fi
fi
write_params params.txt coarse.txt fine.txt

record_cpu; echo "model_blocks_cpu_s = $(recorded_cpu)"
[ "$mode" = params ] && exit 0

# the model's detector table against the deck's cycles at other skews, codes and edges
"$model" detector params.txt detector_checks.txt > detector_model.txt || { cat detector_model.txt; fail "the model's detector check failed"; }
cat detector_model.txt

# loop figures over every N and band at the code the logic would choose
"$model" analyse params.txt > analyse.txt || fail "the linear analysis failed"
cat analyse.txt

# lock from cold start around the Verilated logic; a run that never locks leaves no lock time,
# so that row fails while the others keep their figures
status=0
"$model" lock params.txt > lock.txt 2> lock.err || status=$?
cat lock.txt
case $status in
  0) ;;
  3) cat lock.err >&2; echo "model: a cold start did not lock, so no lock_time_us (see lock.txt)" >&2 ;;
  *)
    cat lock.err >&2
    grep -q 'this build has no logic' lock.err || fail "the lock runs failed"
    echo "model: no lock_time_us, because the model was built without labon_ctrl" >&2 ;;
esac

# Jitter estimate, where the row is stated (tt) or when LABON_JITTER=1 asks for it at another
# corner (make jitter-corners): the ring's impulse sensitivity and device noise, every other
# source through its own gain into the ring, then the model's sum through the loop.
if [ "${SIGNOFF_CORNER:-}" = tt ] || [ "${LABON_JITTER:-0}" = 1 ]; then
  source "$root/benches/model/noise_ring.sh"
  source "$root/benches/model/noise_loop.sh"
  # A noise deck that fails leaves no jitter figures, so those rows fail while the others keep theirs.
  echo "# labon noise sources at corner ${SIGNOFF_CORNER:-unknown}, written by benches/model/run.sh" > noise.txt
  if (ring_noise noise.txt && loop_noise noise.txt); then
    "$model" jitter params.txt noise.txt --spectrum spectrum.txt || fail "the jitter estimate failed"
  else
    echo "model: the noise decks failed, so no jitter figures (see noise.txt and the ring_ and loop decks' logs)" >&2
  fi
else
  echo "model: no jitter estimate at ${SIGNOFF_CORNER:-this corner}; its row is stated at tt (make jitter-corners runs ss and ff)" >&2
fi
record_cpu; echo "model_cpu_s = $(recorded_cpu)"
