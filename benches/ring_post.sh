#!/usr/bin/env bash
set -euo pipefail

meas="${ROOT:-$(pwd)}/build/bin/meas"
[ -x "$meas" ] || meas="$(cd "$(dirname "$0")/.." && pwd)/build/bin/meas"
cd "${SIGNOFF_DIR:-.}"

[ -s ring_windows.txt ] || { echo "ring_windows.txt missing" >&2; exit 1; }

# one line a window: band vctrl freq_mhz
: > ring_table.txt
while read -r band vctrl from to file; do
  case "$band" in ''|'*'*) continue ;; esac
  [ -n "$file" ] || { echo "no record named for band $band at $vctrl V" >&2; exit 1; }
  freq=$("$meas" period "$file" 'v(ck)' 0.8 "$from" "$to" | awk '$1 == "freq_mhz" {print $3}')
  [ -n "$freq" ] || { echo "no frequency for band $band at $vctrl V" >&2; exit 1; }
  echo "$band $vctrl $freq" >> ring_table.txt
done < ring_windows.txt

# guarded window at 1/4 and 3/4 of vdda, and the held window and served range
# from the deck
vdda=$(awk '$1 == "*" && $2 == "vdda" {print $3}' ring_windows.txt)
[ -n "$vdda" ] || { echo "no vdda in ring_windows.txt" >&2; exit 1; }
held_low=$(awk '$1 == "*" && $2 == "held" && NF == 4 {print $3}' ring_windows.txt)
held_high=$(awk '$1 == "*" && $2 == "held" && NF == 4 {print $4}' ring_windows.txt)
[ -n "$held_low" ] && [ -n "$held_high" ] || { echo "no held window in ring_windows.txt" >&2; exit 1; }
served_low=$(awk '$1 == "*" && $2 == "served" && NF == 4 {print $3}' ring_windows.txt)
served_high=$(awk '$1 == "*" && $2 == "served" && NF == 4 {print $4}' ring_windows.txt)
[ -n "$served_low" ] && [ -n "$served_high" ] || { echo "no served range in ring_windows.txt" >&2; exit 1; }
guard_from=$(awk -v v="$vdda" 'BEGIN {printf "%.9g", v/4}')
guard_to=$(awk -v v="$vdda" 'BEGIN {printf "%.9g", 3*v/4}')
held_from=$(awk -v v="$vdda" -v f="$held_low" 'BEGIN {printf "%.9g", v*f}')
held_to=$(awk -v v="$vdda" -v f="$held_high" 'BEGIN {printf "%.9g", v*f}')
"$meas" bands ring_table.txt "$guard_from" "$guard_to" "$served_low" "$served_high" "$held_from" "$held_to"
