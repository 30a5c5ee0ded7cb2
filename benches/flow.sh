#!/usr/bin/env bash
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:-$root/build/flow_bench}
reports=$root/build/flow/reports/sky130hd/elkdroopclock_ctrl/base
mkdir -p "$run"

bash "$root/flow/run.sh" > "$run/run.log" 2>&1 || { tail -n 40 "$run/run.log" >&2; exit 1; }
cp "$reports/6_finish.rpt" "$reports/6_ctrl.rpt" "$reports/6_power_tt.rpt" "$root/build/flow/clock_tree.txt" "$run/"
cat "$root/build/flow/figures.txt"

# the committed clock tree figures feed the loop model, so a stale file fails here
python3 "$root/flow/figures.py" compare "$root/flow/clock_tree.txt" "$root/build/flow/clock_tree.txt"
