#!/bin/bash
set -euo pipefail

meas=build/bin/meas
wave="$SIGNOFF_DIR/outdiv.dat"

# whole run once the power-up state has cleared
"$meas" pulse "$wave" out_ratio 0.5 20e-9 422e-9

# 01 and 10 swaps alone, where no cycle of divide-by-1 may appear
"$meas" pulse "$wave" out_ratio 0.5 292e-9 422e-9 | sed -n 's/^min_period_ps/swap_min_period_ps/p'
