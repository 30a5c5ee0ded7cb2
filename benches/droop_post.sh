#!/usr/bin/env bash
set -euo pipefail

meas="${ROOT:-$(pwd)}/build/bin/meas"
[ -x "$meas" ] || meas="$(cd "$(dirname "$0")/.." && pwd)/build/bin/meas"
cd "${SIGNOFF_DIR:-.}"

# the droop starts at 30 ns in droop.sp
"$meas" stretch droop.txt 'v(clk_out)' 0.85 30e-9 4 | grep '^stretch_pct'
