#!/usr/bin/env bash
# The OpenROAD flow of sd_logic on sky130hd (flow/sd_logic/config.mk, OpenROAD-flow-scripts in $FLOW_HOME), its
# timing at the slow and fast corners and its route's DRC count, and the routed netlist as SPICE.
#   tools/flow_bench.sh [WORK_DIR]      default: $SIGNOFF_DIR/flow or build/flow/sd_logic
# Prints setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns (flow/sd_logic/sta.tcl,
# one corner a session on the routed block with its extracted wires) and drc_count (the detailed router's
# violations after its last pass). Writes WORK_DIR/sd_logic.sp (tools/v2spice.py). Exits non-zero if any step
# fails. The work folder is emptied first: the flow starts from the RTL each time.
set -euo pipefail
root=$(pwd)
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}
work=${work:-build/flow/sd_logic}
case $work in /*) ;; *) work=$root/$work ;; esac
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp            # Yosys's abc hangs with a long TMPDIR
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/sd_logic/config.mk" WORK_HOME="$work" \
        NUM_CORES="$(nproc)" > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "flow_bench: the flow failed ($work/flow.log)" >&2
    exit 1
fi
echo "flow_bench: flow took $(( $(date +%s) - start )) s"
results=$work/results/sky130hd/sd_logic/base
logs=$work/logs/sky130hd/sd_logic/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
# the flow's own corners (flow/sd_logic/config.mk)
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    SD_LIB=$libs/sky130_fd_sc_hd__${corner#*:}.lib SD_RESULTS=$results SD_CORNER=$name \
        openroad -no_init -exit flow/sd_logic/sta.tcl > "$work/sta_$name.log" 2>&1 || {
        tail -20 "$work/sta_$name.log" >&2; echo "flow_bench: timing at $name failed" >&2; exit 1; }
    grep -E '^(setup|hold)_slack_' "$work/sta_$name.log"
done
python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
print(f"drc_count = {m['detailedroute__route__drc_errors']}")
PY
python3 tools/v2spice.py "$results/6_final.v" "$work/sd_logic.sp"
