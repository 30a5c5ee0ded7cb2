#!/usr/bin/env bash
set -euo pipefail

meas="${ROOT:-$(pwd)}/build/bin/meas"
[ -x "$meas" ] || meas="$(cd "$(dirname "$0")/.." && pwd)/build/bin/meas"
cd "${SIGNOFF_DIR:-.}"

# worst of the two runs, from 20 ns on
low=""
high=""
for run in 1 2; do
  out=$("$meas" duty "duty_${run}.txt" 'v(clk_out)' 0.85 20e-9 50e-9)
  dmin=$(awk '$1 == "duty_min_pct" {print $3}' <<< "$out")
  dmax=$(awk '$1 == "duty_max_pct" {print $3}' <<< "$out")
  [ -n "$dmin" ] && [ -n "$dmax" ] || { echo "no duty in run $run" >&2; exit 1; }
  low=$(awk -v a="$dmin" -v b="$low" 'BEGIN {print (b == "" || a + 0 < b + 0) ? a : b}')
  high=$(awk -v a="$dmax" -v b="$high" 'BEGIN {print (b == "" || a + 0 > b + 0) ? a : b}')
done

echo "duty_min_pct = $low"
echo "duty_max_pct = $high"
