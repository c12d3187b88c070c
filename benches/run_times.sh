#!/bin/bash
# Wall time of every run of the last sign-off, summed by bench, from its run folders. Each run is
# one single-threaded ngspice or model process, so its wall time is its CPU time plus what the
# other runs beside it took from it. signoff keeps no CPU time for deck benches.
set -euo pipefail
out=${1:-build/signoff/labon}
[ -d "$out/spec" ] || { echo "run_times: no sign-off run in $out" >&2; exit 1; }

run_seconds() {
  local dir=$1 first last
  first=$(find "$dir" -maxdepth 1 -type f -printf '%T@\n' | sort -n | head -1)
  last=$(find "$dir" -type f -printf '%T@\n' | sort -n | tail -1)
  awk -v a="$first" -v b="$last" 'BEGIN {printf "%.0f\n", b - a}'
}

{
  for dir in "$out"/spec/*/*/; do
    echo "$(basename "$(dirname "$dir")") $(run_seconds "$dir")"
  done
  for dir in "$out"/faults/*/run/spec/*/*/; do
    [ -d "$dir" ] || continue
    fault=$(basename "$(dirname "$(dirname "$(dirname "$(dirname "$dir")")")")")
    echo "fault:$fault $(run_seconds "$dir")"
  done
} | awk '{runs[$1]++; seconds[$1] += $2; total += $2}
  END {
    printf "%-28s %5s %9s\n", "bench", "runs", "minutes"
    for (b in runs) printf "%-28s %5d %9.1f\n", b, runs[b], seconds[b] / 60 | "sort -k3 -n -r"
    close("sort -k3 -n -r")
    printf "%-28s %5s %9.1f\n", "all runs", "", total / 60
  }'
