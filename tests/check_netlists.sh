#!/usr/bin/env bash
# Each committed analog/NAME.spice must equal what xschem makes now from analog/NAME.sch.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/netlist-check
rm -rf "$out"; mkdir -p "$out"
cp analog/*.sch analog/*.sym "$out"/ 2>/dev/null || cp analog/*.sch "$out"/
n=0; bad=0
for sch in analog/*.sch; do
  name=$(basename "$sch" .sch)
  make -s --no-print-directory ANALOG="$out" "$out/$name.spice" >/dev/null
  if ! diff -q "$out/$name.spice" "analog/$name.spice" >/dev/null; then
    echo "netlist out of date: analog/$name.spice (run make netlist)"; bad=$((bad+1))
  fi
  n=$((n+1))
done
[ "$n" -gt 0 ] || { echo "no schematic found under analog/"; exit 1; }
echo "netlists: $n checked, $bad out of date"
[ "$bad" -eq 0 ]
