#!/bin/bash
# Logic bench: lint, Yosys synthesis for sky130_fd_sc_hd, the Icarus reset test and unit testbench,
# each on the RTL and on the netlist, then the logic closing the loop model
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
bench=$root/benches/logic
rtl=("$root"/rtl/*.sv)

fail() { echo "logic: $*" >&2; exit 1; }

for tool in iverilog vvp verilator yosys make g++; do
  command -v $tool > /dev/null || fail "$tool is not installed on this machine"
done
[ -f "${rtl[0]}" ] || fail "no RTL in $root/rtl"
liberty=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
[ -f "$liberty" ] || fail "no Liberty at $liberty"
cd "$dir"

# one figure from a log, or fail: exactly one line "name = integer"
figure() {
  local name=$1 log=$2 value
  value=$(awk -v name="$name" '$1 == name && $2 == "=" && $3 ~ /^[0-9]+$/ && NF == 3 { print $3 }' "$log")
  [ "$(echo "$value" | wc -w)" = 1 ] || fail "$log gives no single $name"
  echo "$value"
}

# reset test
iverilog -g2012 -o reset.vvp "${rtl[@]}" "$bench/reset_tb.sv" > reset.log 2>&1 \
  || fail "the reset test does not compile (see $dir/reset.log)"
vvp -n reset.vvp >> reset.log 2>&1 || fail "the reset test failed to run (see $dir/reset.log)"
reset_x=$(figure reset_x_outputs reset.log)
echo "reset_x_outputs = $reset_x"

# lint, as Verilator reads the RTL for the loop model
status=0
verilator --lint-only -Wall --top-module labon_ctrl "${rtl[@]}" > lint.log 2>&1 || status=$?
lint=$(grep -c "^%Warning" lint.log || true)
if grep "^%Error" lint.log | grep -qv "^%Error: Exiting due to [0-9]* warning"; then
  fail "Verilator reports errors (see $dir/lint.log)"
fi
[ "$status" = 0 ] || [ "$lint" -gt 0 ] || fail "Verilator failed (see $dir/lint.log)"
echo "lint_warnings = $lint"

# synthesis
# The ABC script is the default one for Liberty mapping without scorr and dretime: Yosys hands ABC
# only combinational logic, on which those two do nothing but warn.
printf '%s\n' strash '&get -n' '&fraig -x' '&put' dc2 strash '&get -n' '&dch -f' '&nf' '&put' > abc.script
# the netlist for figures, and a second one that keeps the nets the unit testbench watches
synth_script() {
  cat <<SCRIPT
read_liberty -lib $liberty
read_slang ${rtl[*]} --top labon_ctrl
hierarchy -check -top labon_ctrl
$1
synth -top labon_ctrl -flatten -noabc
tee -o $2.loops.txt check
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *__fa* -dont_use *__ha_* -script abc.script
opt_clean
check
tee -o $2.cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr $2.v
SCRIPT
}
synth_script "" netlist > synth.ys
synth_script "setattr -set keep 1 labon_ctrl/w:count_valid labon_ctrl/w:count labon_ctrl/w:check_running" \
  probe > synth_probe.ys
yosys -q -l synth.log -s synth.ys > /dev/null 2>&1 || fail "Yosys failed (see $dir/synth.log)"
grep -q "^End of script" synth.log || fail "Yosys log has no end (see $dir/synth.log)"
slang=$(sed -n 's/^Build succeeded: [0-9]* errors\?, \([0-9]*\) warnings\?$/\1/p' synth.log)
[ -n "$slang" ] || fail "Yosys log has no read_slang summary"
cells=$(awk '$NF == "cells" && $1 ~ /^[0-9]+$/ { n = $1 } END { print n }' netlist.cells.txt)
area=$(awk '/Chip area for module/ { a = $NF } END { print a }' netlist.cells.txt)
[ -n "$cells" ] && [ -n "$area" ] || fail "Yosys statistics unreadable (see $dir/netlist.cells.txt)"

# a latch is a latch cell, or a logic loop before mapping, which is how read_slang gives an
# incomplete always_comb
latch_cells=$(awk '$NF ~ /^(sky130_fd_sc_hd__(dl[rx]|dlclkp|sdlclkp|lpflow_inputisolatch)|\$_DLATCH|\$dlatch)/ { n += $1 }
  END { print n + 0 }' netlist.cells.txt)
grep -q "Found and reported" netlist.loops.txt || fail "Yosys check unreadable (see $dir/netlist.loops.txt)"
loops=$(grep -c "found logic loop" netlist.loops.txt || true)
warnings=$(grep -c -E "^Warning:|^ABC: Warning" synth.log || true)
echo "synth_latches = $((latch_cells + loops))"
echo "synth_warnings = $((warnings + slang))"
echo "synth_cells = $cells"
echo "synth_area_um2 = $area"

# the reset test again on the synthesised netlist, with the kit's cell models
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o reset_gates.vvp "$models/primitives.v" \
  "$models/sky130_fd_sc_hd.v" netlist.v "$bench/reset_tb.sv" > reset_gates.log 2>&1 \
  || fail "the reset test does not compile on the netlist (see $dir/reset_gates.log)"
vvp -n reset_gates.vvp >> reset_gates.log 2>&1 \
  || fail "the reset test failed to run on the netlist (see $dir/reset_gates.log)"
reset_gates=$(figure reset_x_outputs reset_gates.log)
echo "reset_x_outputs_gates = $reset_gates"

# unit testbench, on the RTL and on the netlist
iverilog -g2012 -o unit.vvp "${rtl[@]}" "$bench/unit_tb.sv" > unit.log 2>&1 \
  || fail "the unit testbench does not compile (see $dir/unit.log)"
vvp -n unit.vvp >> unit.log 2>&1 || fail "the unit testbench failed to run (see $dir/unit.log)"
grep -E "^(PASS|FAIL) " unit.log
unit_cases=$(figure unit_cases unit.log)
unit_failures=$(figure unit_failures unit.log)
echo "unit_cases = $unit_cases"
echo "unit_failures = $unit_failures"

yosys -q -l synth_probe.log -s synth_probe.ys > /dev/null 2>&1 \
  || fail "Yosys failed on the probed netlist (see $dir/synth_probe.log)"
# the testbench's own copy of the pump code table (its expected code) is the RTL module
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o unit_gates.vvp "$models/primitives.v" \
  "$models/sky130_fd_sc_hd.v" probe.v "$root/rtl/labon_icp_table.sv" "$bench/unit_tb.sv" > unit_gates.log 2>&1 \
  || fail "the unit testbench does not compile on the netlist (see $dir/unit_gates.log)"
vvp -n unit_gates.vvp >> unit_gates.log 2>&1 \
  || fail "the unit testbench failed to run on the netlist (see $dir/unit_gates.log)"
grep -E "^FAIL " unit_gates.log | sed 's/^FAIL /FAIL gates /' || true
[ "$(figure unit_cases unit_gates.log)" = "$unit_cases" ] || fail "the netlist ran another number of unit cases"
unit_gates=$(figure unit_failures unit_gates.log)
echo "unit_failures_gates = $unit_gates"

# the logic around the loop model, from the parameter files of tt, ss and ff
make -s -C "$root/model" all > model_build.log 2>&1 || fail "the loop model does not build (see $dir/model_build.log)"
model=$root/build/model
verilator_root=$(verilator --getenv VERILATOR_ROOT)
g++ -O2 -Wall -Wextra -pedantic -std=c++17 -I"$root/model" -I"${EIGEN:-/usr/include/eigen3}" \
  -isystem "$model/verilated" -isystem "$verilator_root/include" -isystem "$verilator_root/include/vltstd" \
  -o loop_bench "$bench/loop_bench.cpp" "$bench/harness.cpp" "$model"/obj/{parameters,curves,loop}.o \
  "$model/verilated/libVlabon_ctrl.a" "$model/verilated/libverilated.a" -lpthread > loop_build.log 2>&1 \
  || fail "the loop bench does not build (see $dir/loop_build.log)"
./loop_bench "$root/tests/cases/logic" > loop.log 2>&1 || fail "the loop bench failed to run (see $dir/loop.log)"
grep -E "^(PASS|FAIL|#) " loop.log
loop_cases=$(figure logic_bench_cases loop.log)
[ "$(grep -c -E "^(PASS|FAIL) " loop.log)" = "$loop_cases" ] || fail "the loop bench printed another number of cases"
failures=$(figure failures loop.log)
flagged=$(figure impossible_search_flagged loop.log)
echo "logic_bench_cases = $loop_cases"
echo "failures = $failures"
echo "impossible_search_flagged = $flagged"

# times must run in this shell, because a subshell starts its own count
times > cpu.txt
awk 'NR == 2 { print "logic: CPU time of the tools " $1 " user, " $2 " system" }' cpu.txt
