#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
stage=sky130hd/elkdroopclock_ctrl/base
: "${FLOW_HOME:?}" "${PDK_ROOT:?}"
command -v openroad > /dev/null || { echo "flow: openroad is not on PATH" >&2; exit 1; }
command -v yosys > /dev/null || { echo "flow: yosys is not on PATH" >&2; exit 1; }

# every run starts clean, because the stock makefile does not see a changed SDC or hook
rm -rf "$work"
mkdir -p "$work"

# the GDS stream is left out, since nothing here reads it
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    "$work/logs/$stage/6_report.log" > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log" >&2; echo "flow: the stock flow failed, see $work/flow.log" >&2; exit 1; }

# power at the typical corner on the routed design and its extracted parasitics
RESULTS_DIR=$work/results/$stage REPORTS_DIR=$work/reports/$stage \
TYPICAL_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
    openroad -exit -no_init -threads 1 "$root/flow/power.tcl" > "$work/logs/$stage/6_power_tt.log" 2>&1 \
    || { echo "flow: the power run failed, see $work/logs/$stage/6_power_tt.log" >&2; exit 1; }

python3 "$root/flow/figures.py" read "$work" --clock-tree "$work/clock_tree.txt" > "$work/figures.txt"
cat "$work/figures.txt"
