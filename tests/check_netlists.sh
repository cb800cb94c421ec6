#!/usr/bin/env bash
# Each committed analog/NAME.spice must equal what xschem makes now from analog/NAME.sch, and so must
# each analog/lvs/NAME.spice.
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

# each drawn block's LVS netlist, written with lvs_ignore set
for lvs in analog/lvs/*.spice; do
  name=$(basename "$lvs" .spice)
  make -s --no-print-directory ANALOG="$out" "$out/lvs/$name.spice" >/dev/null
  if ! diff -q "$out/lvs/$name.spice" "$lvs" >/dev/null; then
    echo "netlist out of date: $lvs (run make lvs-netlist)"; bad=$((bad+1))
  fi
  grep -q cparasitic "$out/lvs/$name.spice" && { echo "$lvs keeps a wire load"; bad=$((bad+1)); }
  n=$((n+1))
done
echo "netlists: $n checked, $bad out of date"
[ "$bad" -eq 0 ]
