#!/usr/bin/env bash
# elkmodel refit and fit-check on small parameter files
set -u
model=${1:?usage: test_refit.sh ELKMODEL}
dir=$(mktemp -d)
trap 'rm -rf "$dir"' EXIT
passed=0 failed=0
check() {
    if eval "$1"; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAIL $2"; fi
}

# one serving band on ten grid points from 0.399 to 1.401 V, falling 40 MHz/V at 0.9 V
scalars="vdda_v = 1.8
vcore_v = 1.8
pd_high_v = 1.8
pd_low_v = 0
rpd_ohm = 400
r1_ohm = 20000
c1_f = 7.2e-13
r2_ohm = 60000
c2_f = 2.4e-13
div_delay_s = 2e-9
div4_delay_s = 1e-9
lo_on_v = 0.4
lo_off_v = 0.5
hi_on_v = 1.4
hi_off_v = 1.3"
band() {
    awk -v shape="$1" 'BEGIN {
        printf "curve 20"
        for (k = 0; k < 10; k++) {
            v = 0.399 + 1.002 * k / 9; d = v - 0.9
            if (shape == "cubic") f = 800e6 - 40e6 * d + 8e6 * d * d - 5e6 * d * d * d
            else f = v >= 0.55 ? 800e6 - 40e6 * d : 800e6 + 40e6 * 0.35 - 15e6 * (v - 0.55)
            printf " %.6f %.7e", v, f
        }
        print "" }'
}
printf '%s\n%s\n' "$scalars" "$(band cubic)" > "$dir/cubic.txt"
printf '%s\n%s\n' "$scalars" "$(band knee)" > "$dir/knee.txt"

# seven of ten points are the grid indices 0, 2, 3, 5, 6, 8 and 9
"$model" refit "$dir/cubic.txt" 7 > "$dir/seven.txt"
check '[ $? -eq 0 ]' "refit of a good file"
want=$(awk '$1 == "curve" { for (k = 0; k < 10; k++) if (k != 1 && k != 4 && k != 7) printf " %s", $(3 + 2 * k) }' "$dir/cubic.txt")
got=$(awk '$1 == "fit" { for (k = 3; k <= NF; k += 2) printf " %s", $k }' "$dir/seven.txt")
check '[ -n "$want" ] && [ "$got" = "$want" ]' "refit keeps the grid indices 0 2 3 5 6 8 9: got '$got', want '$want'"
check '[ "$(grep -c "^curve " "$dir/seven.txt")" = 0 ] && grep -q "^lo_on_v = 0.4$" "$dir/seven.txt"' "refit replaces the curve and copies the rest"

# a cubic is fitted exactly, so the fewer points move nothing
"$model" fit-check "$dir/cubic.txt" 7 "$dir/fit.txt" > "$dir/check.txt"
check '[ $? -eq 0 ]' "fit-check passes on a cubic"
check 'awk '\''$1 == "from_all_fit_max_pct" { exit !($3 < 1e-3) } END { if (NR == 0) exit 1 }'\'' "$dir/check.txt"' \
    "fit-check: no difference from the fit of all points on a cubic"
check 'awk '\''$1 == "bw_min_from_full_pct" { found = 1; exit !($3 > -1 && $3 < 1) } END { exit !found }'\'' "$dir/check.txt"' \
    "fit-check: the interpolated cubic and its fit agree within 1%"

# a knee at 0.55 V, from 15 to 40 MHz/V, which four points cannot follow
"$model" fit-check "$dir/knee.txt" 4 "$dir/fit.txt" > "$dir/check.txt" 2> /dev/null
check '[ $? -ne 0 ]' "fit-check fails where four points move a figure by more than 1%"

# inputs that must fail
printf '%s\ncurve 20 0.4 8.2e8 0.9 8.0e8 1.4 7.8e8\n' "$scalars" > "$dir/short.txt"
sed 's/^c1_f = .*/c1_f = 7.2x-13/' "$dir/cubic.txt" > "$dir/garbled.txt"
check '! "$model" refit "$dir/cubic.txt" 3 > /dev/null 2>&1' "refit to three points"
check '! "$model" refit "$dir/absent.txt" 7 > /dev/null 2>&1' "refit of a missing file"
check '! "$model" refit "$dir/garbled.txt" 7 > /dev/null 2>&1' "refit of a garbled file"
check '! "$model" refit "$dir/short.txt" 7 > /dev/null 2>&1' "refit with no curve of seven points"
check '! "$model" fit-check "$dir/garbled.txt" 7 "$dir/fit.txt" > /dev/null 2>&1' "fit-check of a garbled file"

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
