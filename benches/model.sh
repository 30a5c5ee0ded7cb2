#!/usr/bin/env bash
# block benches at the corner, then the loop model on their figures
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_VCORE:?}" "${SIGNOFF_CORNER:?}"
model=$root/build/bin/elkmodel
jitter=$root/build/bin/jitter
for tool in "$model" "$jitter"; do
    [ -x "$tool" ] || { echo "model: $tool is missing; run make model first" >&2; exit 1; }
done
clock_tree=${CLOCK_TREE:-$root/flow/clock_tree.txt}
[ -s "$clock_tree" ] || { echo "model: $clock_tree is missing; the logic's flow writes it" >&2; exit 1; }

vdd=$SIGNOFF_VDD
vcore=$SIGNOFF_VCORE
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
half_core=$(awk -v v="$vcore" 'BEGIN { print v / 2 }')
params=$run/params.txt

fail() { echo "model: $*" >&2; exit 1; }
source "$root/benches/model_decks.sh"

# ngspice runs on the machine, read from /proc
running_simulations() {
    local comm name count=0
    for comm in /proc/[0-9]*/comm; do
        read -r name 2> /dev/null < "$comm" || continue
        [ "$name" = ngspice ] && count=$((count + 1))
    done
    echo "$count"
}

# ngspice runs of one band range FIRST to LAST of a pass in MODE, split into up to four parts,
# with the parts' window files joined in band order. the parts stay four however many run at
# once, because each band's windows are sized from the band before it: in one part the least
# bandwidth at ff read 3.5% lower (doc/notes/model-sweep-parts.md). a part starts while a core is
# idle, so a bench that runs alone takes the free cores and one among many runs a part at a time;
# MODEL_SWEEP_JOBS caps the parts at once
sweep_parts() {
    local name=$1 first=$2 last=$3 mode=$4
    shift 4
    local count=$((last - first + 1)) parts=4 cap=${MODEL_SWEEP_JOBS:-4} cores part from to pid
    [[ "$cap" =~ ^[1-9][0-9]*$ ]] || fail "MODEL_SWEEP_JOBS '$cap' is not a count of one or more"
    # signoff sets OMP_NUM_THREADS=1, which nproc would report as the count of cores
    cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
    [[ "$cores" =~ ^[1-9][0-9]*$ ]] || fail "nproc gave '$cores'"
    (( count < parts )) && parts=$count
    local pids=()
    for ((part = 0; part < parts; part++)); do
        from=$((first + count * part / parts))
        to=$((first + count * (part + 1) / parts - 1))
        settled_sweep_deck "$name" "$from" "$to" "$part" "$settle" "$rail_low" "$rail_high" "$mode" "$@"

        # the first part always starts, so the sweep moves on a busy machine
        while (( $(jobs -rp | wc -l) > 0 )); do
            (( $(jobs -rp | wc -l) < cap && $(running_simulations) < cores )) && break
            sleep 1
        done
        ( spice "$name$part.sp" "$name$part.log" ) &
        pids+=($!)

        # ngspice shows in /proc a moment after the fork
        sleep 1
    done
    for pid in "${pids[@]}"; do
        wait "$pid" || fail "a part of the $name sweep failed"
    done
    {
        head -n 1 "$run/${name}0_windows.txt"
        for ((part = 0; part < parts; part++)); do tail -n +2 "$run/$name${part}_windows.txt"; done
    } > "$run/${name}_windows.txt"
}

# frequency of every band at the corner's vcore and vdda/2, from a table's curve lines, whose
# middle point is vdda/2, interpolated between the two vcore levels
corner_freqs() {
    awk -v c="$vcore" -v lo="$rail_low" -v hi="$rail_high" '
        $1 == "curve" { low[$2] = $6 }
        $1 == "curve_high" { high[$2] = $6 }
        END { for (b in low) if (b in high) print b, low[b] + (c - lo) / (hi - lo) * (high[b] - low[b]) }' "$1"
}

# the core rail's range, where every band curve is measured; the model interpolates between
rail_low=1.71
rail_high=1.89

# each band's first point settles 24 ns and four periods, three time constants of the header's
# bias after the start; the later points need far less (see settled_sweep_deck)
settle=24e-9

# the window comparator first, because its assert levels bound the held window
window_deck
spice window.sp window.log
lo_on=$(lookup lo_on_v "$run/window.txt")
hi_on=$(lookup hi_on_v "$run/window.txt")

# every band at both held edges and vdda/2 at the lower rail, and every eighth band at vdda/2 at
# the higher rail too, for the search, the serving set and the bands beside it
mid=$(awk -v v="$vdd" 'BEGIN { printf "%.6f", v / 2 }')
sweep_parts sweep 0 63 middle "$lo_on" "$mid" "$hi_on"
"$model" band-table 8 "$run/sweep_windows.txt" "$run/sweep" > "$run/bands_coarse.txt" || fail "band table"
centre=$(corner_freqs "$run/bands_coarse.txt" | awk '{ d = $2 - 800e6; if (d < 0) d = -d; if (best == "" || d < best) { best = d; code = $1 } } END { print code }')
[[ "$centre" =~ ^[0-9]+$ ]] || fail "no band near 800 MHz"
block_figures "$centre"
cat "$run/blocks.txt" "$run/bands_coarse.txt" > "$run/params_coarse.txt"

# the bands that run inside 704 to 896 MHz over the held window anywhere in the rail range, at
# both rails, from just outside one held edge to just outside the other. the grid has steps of
# at most vdda/16, all of it read. MODEL_SWEEP=fit reads fit_points of it at the indices that
# `elkmodel refit` takes, and the model fits each band's points with a cubic; that form is not
# the default, because it moved the least bandwidth by up to 1.5% against the full sweep, over
# the 1% that would let it stand in (doc/notes/model-sweep-fit.md)
fit_points=7
sweep=${MODEL_SWEEP:-full}
[[ "$sweep" =~ ^(fit|full)$ ]] || fail "MODEL_SWEEP '$sweep' is neither fit nor full"
"$model" serving-bands "$run/params_coarse.txt" > "$run/serving.txt" || fail "serving bands"
read -r first last < <(awk 'NR == 1 { first = $1 } { last = $1 } END { if (NR) print first, last }' "$run/serving.txt") || true
[[ "${first:-}" =~ ^[0-9]+$ && "${last:-}" =~ ^[0-9]+$ ]] || fail "no band serves 704 to 896 MHz in the held window"
echo "serving bands $first to $last" >&2
read -r -a fine_points < <(awk -v a="$lo_on" -v b="$hi_on" -v v="$vdd" -v count="$fit_points" -v sweep="$sweep" 'BEGIN {
    a -= 0.001; b += 0.001; n = int((b - a) / (v / 16)) + 1
    if (sweep == "full" || count > n + 1) count = n + 1
    for (j = 0; j < count; j++) printf "%.6f ", a + (b - a) * int(j * n / (count - 1) + 0.5) / n
    print "" }')
sweep_parts fine "$first" "$last" every "${fine_points[@]}"
fit=--fit
[ "$sweep" = full ] && fit=""
"$model" band-table 8 "$run/sweep_windows.txt" "$run/sweep" $fit "$run/fine_windows.txt" "$run/fine" > "$run/bands.txt" \
    || fail "band table"

{
    echo "# generated by benches/model.sh at corner $SIGNOFF_CORNER (vdda $vdd V, vcore $vcore V, ${SIGNOFF_TEMP:-?} C)"
    bash "$root/benches/netlist_hashes.sh" || fail "netlist hashes"
    echo "# filter and divider at band $centre; bands $first to $last at both rails at ${#fine_points[@]} points from just below the held window's low edge to just above its high edge ($sweep sweep)"
    cat "$run/blocks.txt" "$run/bands.txt"
} > "$params"
echo "centre_band = $centre"
echo "fine_band_first = $first"
echo "fine_band_last = $last"
echo "fine_points = ${#fine_points[@]}"
if [ "$sweep" = fit ]; then
    misfit=$(awk '$1 == "#" && $2 == "fit_misfit_max_pct" { print $3 }' "$run/bands.txt")
    [ -n "$misfit" ] || fail "the band table names no fit misfit"
    echo "fit_misfit_max_pct = $misfit"
fi
echo "filter_fit_error_pct = $(lookup fit_error_pct "$run/filter.txt")"
echo "rpd_ohm = $(lookup rpd_ohm "$run/detector.txt")"
echo "div_delay_ps = $(awk -v d="$(lookup div_delay_s "$run/delay.txt")" 'BEGIN { print d * 1e12 }')"

# noise at the centre band, then the jitter at the 800 MHz point of every band that reaches it
# inside the held window
NOISE_BAND=$centre bash "$root/benches/noise.sh" "$run/noise"
[ -s "$run/noise/noise_params.txt" ] || fail "the noise bench wrote no noise_params.txt"
mkdir -p "$run/jitter"
"$model" loop-params "$params" "$run/jitter" > "$run/jitter/points.txt" || fail "loop parameters"
[ -s "$run/jitter/points.txt" ] || fail "no 800 MHz point in the held window"
rj="" rj_band="" rj_vctrl="" rj_vcore=""
while read -r band vctrl rail loop_file; do
    point=${band}_$rail
    "$jitter" "$run/noise/noise_params.txt" "$loop_file" "$run/jitter/psd_$point.txt" > "$run/jitter/jitter_$point.txt" \
        || fail "jitter estimate at band $band, vcore $rail V"
    value=$(lookup rj_ps "$run/jitter/jitter_$point.txt")
    echo "jitter at band $band, vctrl $vctrl V, vcore $rail V: $value ps" >&2
    if [ -z "$rj" ] || awk -v a="$value" -v b="$rj" 'BEGIN { exit !(a > b) }'; then
        rj=$value rj_band=$band rj_vctrl=$vctrl rj_vcore=$rail
    fi
done < "$run/jitter/points.txt"

# bandwidth and phase margin at every judged point of the held window, for the datasheet's plot
"$model" held "$params" "$run/held_points.txt" > "$run/held.txt" || fail "held window"

# the model's cases
"$model" cases "$params" "$clock_tree" > "$run/cases.txt" 2> "$run/cases.log" || { cat "$run/cases.log" >&2; fail "model cases"; }
cat "$run/cases.log" >&2
cat "$run/cases.txt"
echo "rj_ps = $rj"
echo "rj_band = $rj_band"
echo "rj_vctrl_v = $rj_vctrl"
echo "rj_vcore_v = $rj_vcore"
