#!/usr/bin/env bash
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:-$root/build/logic}
library=$root/build/model/libelk.a
sets=("$root"/tests/cases/model/params_{tt,ss,ff}.txt)
cells=(ref_rx xor_pd lpf bias ring div16 outdiv outbuf vwin)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
mkdir -p "$run"

# the parameter sets were measured on these cells, so the netlist signoff hands over must hold
# every one of them, and the header must be readable
[ -r "$SIGNOFF_HEADER" ] && [ -s "$SIGNOFF_HEADER" ] || { echo "logic: $SIGNOFF_HEADER is not readable" >&2; exit 1; }
for cell in "${cells[@]}"; do
    grep -Eiq "^\.subckt +$cell( |$)" "$SIGNOFF_NETLIST" || { echo "logic: $SIGNOFF_NETLIST holds no $cell" >&2; exit 1; }
done
echo "logic: netlist holds ${cells[*]}"

for set in "${sets[@]}"; do
    [ -r "$set" ] || { echo "logic: $set is missing; make model-params writes it" >&2; exit 1; }
done

# every set must come from the netlists in the tree
tree=$(bash "$root/benches/netlist_hashes.sh") || { echo "logic: no netlist hashes of the tree" >&2; exit 1; }
for set in "${sets[@]}"; do
    made=$(grep -m 1 '^# netlists ' "$set" || true)
    [ -n "$made" ] || { echo "logic: $set names no netlists; make model-params writes it anew" >&2; exit 1; }
    [ "$made" = "$tree" ] && continue
    read -r -a current <<< "${tree#\# netlists }"
    read -r -a listed <<< "${made#\# netlists }"
    for ((i = 0; i + 1 < ${#current[@]}; i += 2)); do
        file=${current[i]} hash=none
        for ((j = 0; j + 1 < ${#listed[@]}; j += 2)); do
            [ "${listed[j]}" = "$file" ] && hash=${listed[j + 1]}
        done
        if [ "$hash" = none ]; then
            echo "logic: $set names no $file" >&2
        elif [ "$hash" != "${current[i + 1]}" ]; then
            echo "logic: $set was made from $file $hash, the tree holds ${current[i + 1]}" >&2
        fi
    done
    echo "logic: $set was made from other netlists; make model-params writes it anew" >&2
    exit 1
done
echo "logic: parameter sets made from the tree's netlists"

[ -f "$library" ] || { echo "logic: $library is missing; run make model" >&2; exit 1; }
for source in "$root"/rtl/*.sv; do
    [ "$library" -nt "$source" ] || { echo "logic: $library is older than $source; run make model" >&2; exit 1; }
done

g++ -O2 -std=c++17 -Wall -Wextra -Werror -I"$root/model" -o "$run/logic_bench" \
    "$root/tb/logic_bench.cpp" "$library" -pthread

"$run/logic_bench" --self-test

# directed lock-detector cases in Icarus, then the cases on the model; failures counts both
bash "$root/tb/lock.sh" "$run/lock" > "$run/lock_cases.log"
"$run/logic_bench" "${sets[@]}" > "$run/logic_bench.log"
model_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$run/logic_bench.log")
flagged=$(sed -n 's/^cal_fail_flagged = \([01]\)$/\1/p' "$run/logic_bench.log")
[ -n "$model_failures" ] && [ -n "$flagged" ] || { echo "logic: the bench ended without its figures" >&2; exit 1; }
lock_failures=$(grep -c ' FAIL' "$run/lock_cases.log" || true)

cat "$run/lock_cases.log"
grep '^case ' "$run/logic_bench.log"
echo "failures = $((model_failures + lock_failures))"
echo "cal_fail_flagged = $flagged"

# exit 1 from the reset test is a result (unknown outputs), 2 means it could not run
status=0
bash "$root/tb/reset.sh" "$run/reset" || status=$?
[ "$status" -le 1 ] || exit 1
