#!/usr/bin/env bash
set -euo pipefail

meas="${ROOT:-$(pwd)}/build/bin/meas"
[ -x "$meas" ] || meas="$(cd "$(dirname "$0")/.." && pwd)/build/bin/meas"
cd "${SIGNOFF_DIR:-.}"

[ -s ring_windows.txt ] || { echo "ring_windows.txt missing" >&2; exit 1; }

# one line a window: band vctrl freq_mhz
: > ring_table.txt
while read -r band vctrl from to; do
  case "$band" in ''|'*'*) continue ;; esac
  freq=$("$meas" period "ring_${band}.txt" 'v(ck)' 0.8 "$from" "$to" | awk '$1 == "freq_mhz" {print $3}')
  [ -n "$freq" ] || { echo "no frequency for band $band at $vctrl V" >&2; exit 1; }
  echo "$band $vctrl $freq" >> ring_table.txt
done < ring_windows.txt

"$meas" bands ring_table.txt
