#!/usr/bin/env bash
# rr_ctrl from RTL to routed GDS and its sign-off reports, in OUT (default build/flow)
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=$(realpath -m "${1:-build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
# abc hangs on a long TMPDIR
export TMPDIR=/tmp

rm -rf "$out"
mkdir -p "$out"
results=$out/results/ihp-sg13g2/rr_ctrl/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2)

# synthesis to the routed GDS
"${orfs[@]}" finish > "$out/flow.log" 2>&1 || { tail -30 "$out/flow.log"; exit 1; }

# the netlist for LVS, with the kit's cells
RESULTS=$results CELLS_CDL=$platform/cdl/sg13g2_stdcell.cdl NETLIST=$out/rr_ctrl_top.cdl \
  openroad -no_init -no_splash -exit flow/cdl.tcl > "$out/cdl.log" 2>&1 || { tail -20 "$out/cdl.log"; exit 1; }
cat "$out/rr_ctrl_top.cdl" "$platform/cdl/sg13g2_stdcell.cdl" > "$out/rr_ctrl.cdl"

# timing: each corner loaded alone, both at once
sta() {
  TIMING_CORNER=$1 RESULTS=$results LIB=$platform/lib/$2 SDC=$root/flow/rr_ctrl.sdc RCX_RULES=$platform/rcx_patterns.rules \
    RC_SCALE=$3 REPORT=$out/sta/$1 openroad -no_init -no_splash -exit flow/sta.tcl > "$out/sta/$1.log" 2>&1
}
mkdir -p "$out/sta"
sta slow sg13g2_stdcell_slow_1p08V_125C.lib 1.1 & slow=$!
sta fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.9 & fast=$!
wait $slow || { tail -20 "$out/sta/slow.log"; exit 1; }
wait $fast || { tail -20 "$out/sta/fast.log"; exit 1; }

# The kit's DRC and LVS decks on the routed GDS, one process each. DRC runs the main rules. Its
# density rules are global, over the whole die after the chip's fill, and its extra rules take longer
# than the whole flow, so both are left out.
decks=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech
"${PYTHON_EXE:-python3}" "$decks/drc/run_drc.py" --path="$results/6_final.gds" --topcell=rr_ctrl \
  --run_dir="$out/drc" --run_mode=deep --mp=1 --density_thr=1 --no_density --disable_extra_rules > "$out/drc.log" 2>&1 & drc=$!
"${PYTHON_EXE:-python3}" "$decks/lvs/run_lvs.py" --layout="$results/6_final.gds" --netlist="$out/rr_ctrl.cdl" \
  --topcell=rr_ctrl --run_dir="$out/lvs" --run_mode=deep > "$out/lvs.log" 2>&1 & lvs=$!
# both decks also fail on a finding: only then is the run's database read and counted
wait $drc || grep -q "Violations were detected" "$out/drc.log" || { tail -20 "$out/drc.log"; exit 1; }
wait $lvs || grep -q "Netlists don't match" "$out/lvs.log" || { tail -20 "$out/lvs.log"; exit 1; }
