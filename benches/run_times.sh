#!/bin/bash
# Wall and CPU time of every run of the last sign-off, summed by bench, from its run folders.
# A run's wall time spans its folder's files; its CPU time is what the run printed of itself:
# cpu_s from a deck, model_cpu_s or loop_cpu_s from the model and loop scripts, the tools' user
# and system time from the logic script. A run that printed none is counted and named.
set -euo pipefail
out=${1:-build/signoff/labon}
[ -d "$out/spec" ] || { echo "run_times: no sign-off run in $out" >&2; exit 1; }

run_seconds() {
  local dir=$1 first last
  first=$(find "$dir" -maxdepth 1 -type f -printf '%T@\n' | sort -n | head -1)
  last=$(find "$dir" -type f -printf '%T@\n' | sort -n | tail -1)
  awk -v a="$first" -v b="$last" 'BEGIN {printf "%.0f\n", b - a}'
}

# the run's own CPU seconds, or "-" where it printed none
run_cpu() {
  local dir=$1 log
  for log in "$dir/run.log" "$dir/command.log"; do
    [ -f "$log" ] || continue
    awk '
      /^(cpu_s|model_cpu_s|loop_cpu_s) = [0-9.]+$/ { cpu = $3; found = 1 }
      /CPU time of the tools/ {
        for (i = 1; i <= NF; i++) if ($i ~ /^[0-9]+m[0-9.]+s,?$/) {
          word = $i; sub(",", "", word); sub("s$", "", word); split(word, part, "m")
          tools += part[1] * 60 + part[2]; found = 1; cpu = tools
        }
      }
      END { if (found) printf "%.0f\n", cpu; else exit 1 }' "$log" && return
  done
  echo "-"
}

{
  for dir in "$out"/spec/*/*/; do
    echo "$(basename "$(dirname "$dir")") $(run_seconds "$dir") $(run_cpu "$dir") $dir"
  done
  for dir in "$out"/faults/*/run/spec/*/*/; do
    [ -d "$dir" ] || continue
    fault=$(basename "$(dirname "$(dirname "$(dirname "$(dirname "$dir")")")")")
    echo "fault:$fault $(run_seconds "$dir") $(run_cpu "$dir") $dir"
  done
} | awk '
  { runs[$1]++; wall[$1] += $2; total_wall += $2
    if ($3 == "-") { missing[$1]++; unread[++unread_count] = $4 } else { cpu[$1] += $3; total_cpu += $3 } }
  END {
    printf "%-28s %5s %12s %12s\n", "bench", "runs", "wall minutes", "CPU minutes"
    for (b in runs)
      printf "%-28s %5d %12.1f %12s\n", b, runs[b], wall[b] / 60,
        sprintf("%.1f", cpu[b] / 60) (missing[b] ? sprintf(" (%d runs unread)", missing[b]) : "") | "sort -k3 -n -r"
    close("sort -k3 -n -r")
    printf "%-28s %5s %12.1f %12.1f\n", "all runs", "", total_wall / 60, total_cpu / 60
    for (i = 1; i <= unread_count; i++) printf "no CPU figure in %s\n", unread[i]
  }'
