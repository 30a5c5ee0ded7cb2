#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/lint
mkdir -p "$work"
sources=("$root"/rtl/*.sv)
liberty=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
[ -f "$liberty" ] || { echo "lint: $liberty is missing" >&2; exit 1; }

verilator --lint-only -Wall --top-module elkdroopclock_ctrl "${sources[@]}"
iverilog -g2012 -Wall -o "$work/ctrl.vvp" -s elkdroopclock_ctrl "${sources[@]}"

cat > "$work/synth.ys" <<YS
read_slang ${sources[*]} --top elkdroopclock_ctrl
synth -top elkdroopclock_ctrl -flatten
check -assert
select -assert-none t:\$dlatch t:\$_DLATCH_*
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
select -assert-none t:\$_DFF_* t:\$_DFFE_* t:\$_SDFF_*
stat -liberty $liberty
YS
yosys -q -l "$work/synth.log" "$work/synth.ys" > /dev/null
cells=$(awk 'NF == 3 && $3 == "cells" { n = $1 } END { print n }' "$work/synth.log")
area=$(sed -n 's/.*Chip area for module .*: //p' "$work/synth.log")
[ -n "$cells" ] && [ -n "$area" ] || { echo "lint: no cell count in $work/synth.log" >&2; exit 1; }
echo "lint: $cells cells, $area um2 on sky130_fd_sc_hd (tt)"
