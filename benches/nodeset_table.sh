#!/bin/bash
# Writes a deck's nodeset table from the first operating point in one of its run logs
set -euo pipefail
[ $# -eq 2 ] || { echo "usage: nodeset_table.sh RUN_LOG DECK" >&2; exit 1; }
log=$1
deck=$2
[ -f "$log" ] || { echo "nodeset_table: no log $log" >&2; exit 1; }
[ -f "$deck" ] || { echo "nodeset_table: no deck $deck" >&2; exit 1; }
begin='* nodeset table, written by benches/nodeset_table.sh'
end='* end of nodeset table'
[ "$(grep -cxF "$begin" "$deck")" -eq 1 ] && [ "$(grep -cxF "$end" "$deck")" -eq 1 ] ||
  { echo "nodeset_table: $deck lacks exactly one table block" >&2; exit 1; }

# nodes that a source drives or an .ic holds get no entry
held=$(awk 'tolower($1) ~ /^v/ && $3 == "0" {print tolower($2)}
  tolower($1) == ".ic" {for (i = 2; i <= NF; i++) if (match($i, /^v\(([^)]+)\)/)) print tolower(substr($i, 3, RLENGTH - 3))}' "$deck")

table=$(mktemp)
trap 'rm -f "$table"' EXIT
awk -v held="$held" '
  BEGIN {n = split(held, h, "\n"); for (i = 1; i <= n; i++) skip[h[i]] = 1}
  /^Initial Transient Solution/ {inside = 1; next}
  inside && /^(Node|----|-----)/ {next}
  inside && NF == 0 {if (count) exit; next}
  inside && NF == 2 && $1 == "vdd" {vdd = $2; next}
  inside && NF == 2 && $1 !~ /#branch$/ && !($1 in skip) {
    if ($2 !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) {print "nodeset_table: unread line: " $0 > "/dev/stderr"; bad = 1; exit}
    name[++count] = $1; value[count] = $2
  }
  inside && /^Source/ {exit}
  END {
    if (bad) exit 1
    if (!vdd || count < 10) {print "nodeset_table: no operating point with vdd in the log" > "/dev/stderr"; exit 1}
    for (i = 1; i <= count; i++) printf ".nodeset v(%s)={%.5g*vdd}\n", name[i], value[i] / vdd
  }' "$log" > "$table"

awk -v begin="$begin" -v end="$end" -v table="$table" '
  $0 == begin {print; while ((getline line < table) > 0) print line; skipping = 1; next}
  $0 == end {skipping = 0}
  !skipping {print}' "$deck" > "$deck.new"
mv "$deck.new" "$deck"
echo "nodeset_table: $(wc -l < "$table") nodes from $log into $deck"
