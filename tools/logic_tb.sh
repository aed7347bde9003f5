#!/usr/bin/env bash
# Logic bench of sd_logic in Verilator (tb/sd_logic_tb.sv) with the kit cells' functional Verilog models, read
# where the kit installs them. Prints logic_failures (row logic_failures, max 0); exits non-zero if the bench
# does not build or run.
#   tools/logic_tb.sh [OUT_DIR] [DESIGN.v]     default: $SIGNOFF_DIR or build/logic_tb, and rtl/sd_logic.sv
# DESIGN.v may be the flow's routed netlist (make logic-gl). Fixed seed; Verilator's random start for every
# register that rst does not clear.
set -euo pipefail
out=${1:-${SIGNOFF_DIR:-build/logic_tb}}
design=${2:-rtl/sd_logic.sv}
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"
if ! verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style -Wno-UNOPTFLAT -Wno-ZERODLY \
      -DFUNCTIONAL -DUNIT_DELAY= --top-module sd_logic_tb -Mdir "$out/obj" \
      "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$design" tb/sd_logic_tb.sv > "$out/build.log" 2>&1; then
    tail -30 "$out/build.log" >&2
    echo "logic_tb: Verilator build failed ($out/build.log)" >&2
    exit 1
fi
"$out/obj/Vsd_logic_tb" +verilator+rand+reset+2 +verilator+seed+1 > "$out/run.log" 2>&1 || {
    tail -30 "$out/run.log" >&2; echo "logic_tb: simulation failed" >&2; exit 1; }
grep -q '^logic_failures = ' "$out/run.log" || { echo "logic_tb: no figure" >&2; exit 1; }
grep -v '^- ' "$out/run.log"
