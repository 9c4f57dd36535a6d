#!/usr/bin/env bash
# wake_seq through the stock OpenROAD flow, then its timing at each corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

rm -rf "$work"
mkdir -p "$work"
"${flow[@]}" finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; exit 1; }

# the flow's run target hides OpenROAD's exit status, so the report file is what counts
"${flow[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" > "$work/timing.log" 2>&1
test -s "$work/reports/sky130hd/wake_seq/base/corner_timing.txt" || { tail -30 "$work/timing.log" >&2; exit 1; }
