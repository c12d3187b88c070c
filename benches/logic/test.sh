#!/bin/bash
# Tests of the logic bench: each planted slip, in a copy, must move its figure or fail the bench
set -euo pipefail

root=$PWD
mkdir -p "$root/build"
work=$(mktemp -d "$root/build/logic-test.XXXXXX")
failed=0

# the bench on a copy of the sources and the built model, with an optional patch and an optional
# file removed, output in bench.txt
run_copy() {
  local name=$1 patch=${2:-} removed=${3:-} copy=$work/$1
  mkdir -p "$copy/out" "$copy/build"
  cp -rp "$root/rtl" "$root/benches" "$root/model" "$root/tests" "$copy/"
  cp -rp "$root/build/model" "$copy/build/"
  [ -z "$patch" ] || (cd "$copy" && patch -s -p1 < "$root/$patch")
  [ -z "$removed" ] || rm "$copy/$removed"
  status=0
  (cd "$copy" && SIGNOFF_DIR=$copy/out bash benches/logic/run.sh) > "$copy/bench.txt" 2>&1 || status=$?
}

value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$work/$2/bench.txt"; }

verdict() {
  if [ "$2" = ok ]; then
    echo "PASS $1"
  else
    echo "FAIL $1: $2"
    failed=$((failed + 1))
  fi
}

# a figure at least (or at most) a bound, from a bench that ran to its end
expect() {
  local name=$1 figure=$2 op=$3 bound=$4 got
  got=$(value "$figure" "$name")
  if [ "$status" != 0 ]; then
    verdict "$name $figure" "the bench failed (see $work/$name/bench.txt)"
  elif [ -z "$got" ]; then
    verdict "$name $figure" "no $figure printed"
  elif awk -v g="$got" -v op="$op" -v b="$bound" 'BEGIN { exit !((op == "min" && g >= b) || (op == "max" && g <= b)) }'; then
    verdict "$name $figure" ok
  else
    verdict "$name $figure" "$figure = $got"
  fi
}

run_copy clean
for figure in reset_x_outputs reset_x_outputs_gates lint_warnings synth_latches synth_warnings unit_failures \
  unit_failures_gates; do
  expect clean $figure max 0
done
expect clean impossible_search_flagged min 1
clean_failures=$(value failures clean)

run_copy latch tests/faults/logic_latch.patch
expect latch synth_latches min 1

run_copy comb_loop tests/faults/logic_comb_loop.patch
expect comb_loop synth_latches min 1
expect comb_loop synth_warnings min 1

run_copy no_reset tests/faults/logic_no_reset.patch
expect no_reset reset_x_outputs min 1
expect no_reset reset_x_outputs_gates min 1

run_copy search_direction tests/faults/search_direction.patch
expect search_direction unit_failures min 1
expect search_direction unit_failures_gates min 1
expect search_direction failures min $((${clean_failures:-0} + 1))

run_copy no_table "" tests/cases/logic/params_ss.txt
if [ "$status" != 0 ] && ! grep -q "^failures = " "$work/no_table/bench.txt"; then
  verdict "no_table fails with no loop figure" ok
else
  verdict "no_table fails with no loop figure" "exit $status"
fi

run_copy syntax tests/faults/logic_syntax.patch
if [ "$status" != 0 ] && ! grep -q " = " "$work/syntax/bench.txt"; then
  verdict "syntax fails with no figure" ok
else
  verdict "syntax fails with no figure" "exit $status, $(grep -c " = " "$work/syntax/bench.txt" || true) figures"
fi

echo "logic bench tests: $failed failed"
[ "$failed" = 0 ]
