#!/bin/bash
set -euo pipefail

meas=build/bin/meas
wave="$SIGNOFF_DIR/outdiv.dat"

# whole run once the power-up state has cleared
"$meas" pulse "$wave" out_ratio 0.5 20e-9 422e-9

# 01 and 10 swaps alone, where no cycle of divide-by-1 may appear. the change to 10 at 279 ns
# can take 11.5 ck cycles (292 ns) to pass, and the first swap comes at 297 ns
"$meas" pulse "$wave" out_ratio 0.5 295e-9 422e-9 | sed -n 's/^min_period_ps/swap_min_period_ps/p'
