#!/usr/bin/env bash
# exit 0 with no unknown output, 1 with some, 2 when the test could not run
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/tb}
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "reset: $tool is not installed" >&2; exit 2; }
done

if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/reset.vvp" -s reset_test \
        "$root"/rtl/*.sv "$root/tb/reset_test.sv" > "$work/reset_build.log" 2>&1; then
    cat "$work/reset_build.log" >&2
    echo "reset: the test did not compile" >&2
    exit 2
fi
if grep -qi 'error' "$work/reset_build.log"; then
    cat "$work/reset_build.log" >&2
    exit 2
fi

if ! vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1; then
    cat "$work/reset.log" >&2
    echo "reset: the simulation failed" >&2
    exit 2
fi

grep '^reset_test:' "$work/reset.log" | grep -v 'finish called' >&2
line=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$work/reset.log") || {
    echo "reset: the simulation ended without its figure" >&2
    exit 2
}
echo "$line"
[ "${line##* = }" = 0 ]
