#!/usr/bin/env bash
# prints the lock test's case lines; exit 2 when the test could not run
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/tb}
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "lock: $tool is not installed" >&2; exit 2; }
done

if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/lock.vvp" -s lock_test \
        "$root"/rtl/*.sv "$root/tb/lock_test.sv" > "$work/lock_build.log" 2>&1 \
        || grep -qi 'error' "$work/lock_build.log"; then
    cat "$work/lock_build.log" >&2
    echo "lock: the test did not compile" >&2
    exit 2
fi

if ! vvp -n "$work/lock.vvp" > "$work/lock.log" 2>&1; then
    cat "$work/lock.log" >&2
    echo "lock: the simulation failed" >&2
    exit 2
fi
grep -q '^lock test: [0-9]* failures$' "$work/lock.log" || {
    echo "lock: the simulation ended early" >&2
    exit 2
}
grep '^case ' "$work/lock.log"
