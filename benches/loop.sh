#!/usr/bin/env bash
# closed loop on transistors from a band searched at the window centre, then the
# model from the same start. with "edge", the band of least gain a sixteenth of the held
# window above its low edge, with the reference set so that the loop locks there, and no
# spur or power. with "macro BAND", the extracted macro from band BAND, with no search and
# no model
set -euo pipefail

mode=${1:-centre}
[[ "$mode" =~ ^(centre|edge|macro)$ ]] || { echo "loop: mode '$mode'" >&2; exit 1; }
preset=${2:-}
if [ "$mode" = macro ]; then
    [[ "$preset" =~ ^[0-9]+$ ]] && [ "$preset" -le 63 ] || { echo "loop: macro needs a band of 0 to 63, not '$preset'" >&2; exit 1; }
fi

root=$PWD
run=${SIGNOFF_DIR:?}
meas=$root/build/bin/meas
model=$root/build/bin/elkmodel
fref=50e6
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_VCORE:?}"
for tool in "$meas" "$model"; do
    [ -x "$tool" ] || { echo "loop: $tool is missing; run make model first" >&2; exit 1; }
done

fail() { echo "loop: $*" >&2; exit 1; }
source "$root/benches/model_decks.sh"

sources() {
    cat <<DECK
vdda vdda 0 {vdd}
vcore vcore 0 {vcore}
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
DECK
}

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
half_core=$(awk -v v="$SIGNOFF_VCORE" 'BEGIN { printf "%.4f", v / 2 }')
vcore=$SIGNOFF_VCORE

# the ring starts from an asymmetric state, never from its unstable point
ring_start() {
    echo ".ic v($1.n1)=0 v($1.n2)={vcore} v($1.n3)=0"
}

# ring frequency at the current code, by ngspice's own measure
trial_lines() {
    cat <<DECK
  tran 20p 36n 0 20p
  meas tran ta when v(ck)=$half_core rise=4
  meas tran tb when v(ck)=$half_core rise=12
  let f = 8/(tb - ta)
DECK
}

set_code() {
    for k in 0 1 2 3 4 5; do
        printf '  let b = %s*(floor(%s/%d) - 2*floor(%s/%d))\n  alter vb%d dc = $&b\n' "$vdd" "$1" $((1 << k)) "$1" $((2 << k)) $k
    done
}

# band search: successive approximation at vctrl VCTRL for the slowest code that still runs at
# TARGET or above. with "nearer" it ends on whichever of that code and the next is nearer TARGET.
# writes NAME.txt: "band CODE" and "edges CODE F(CODE) NEXT F(NEXT)" before that choice.
# the ring path and the divider run without outdiv and outbuf, which sit behind the ring's tap
# buffer: at tt the search took 58 s of CPU in place of 89 s, chose the same band and read each
# trial within 0.03% of the whole clock path (doc/notes/ci-time.md)
search_deck() {
    local name=$1 vctrl=$2 target=$3 nearer=$4
    cat > "$run/$name.sp" <<DECK
* band search at a fixed control voltage
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/benches/top_wires.spice"
$(sources)
vctrl vctrl 0 $vctrl
xpath vctrl b0 b1 b2 b3 b4 b5 en ck vdda vcore 0 ring_path
xdiv ck div div4 vdda 0 div16
$(ring_start xpath.xring)
.control
set num_threads=1
let target = $target
* vectors made before the first run stay visible after every later run
let code = 0
let bit = 32
let trial = 0
let fcode = 0
let next = 0
while bit >= 1
  let trial = code + bit
$(set_code trial)
$(trial_lines)
  echo "trial $&trial $&f"
  if f >= target
    let code = trial
  end
  let bit = floor(bit/2)
end
$(set_code code)
$(trial_lines)
let fcode = f
let next = code + 1
if next > 63
  let next = 63
end
$(set_code next)
$(trial_lines)
echo "edges $&code $&fcode $&next $&f" > $name.txt
if $nearer = 1
  if abs(f - target) < abs(fcode - target)
    let code = next
  end
end
echo "band $&code" >> $name.txt
.endc
.end
DECK
}

if [ "$mode" = macro ]; then
    band=$preset
    echo "band preset: code $band" >&2
else
    # the window comparator first, because its assert levels place the edge target
    window_deck
    spice window.sp window.log
    lo_on=$(lookup lo_on_v "$run/window.txt")
    hi_on=$(lookup hi_on_v "$run/window.txt")
    target=$(awk -v a="$lo_on" -v b="$hi_on" 'BEGIN { printf "%.6f", a + (b - a) / 16 }')

    if [ "$mode" = centre ]; then
        search_deck search "{vdd/2}" "16*$fref" 1
        spice search.sp search.log
        band=$(awk '/^band/ { print $2 }' "$run/search.txt")
        [[ "$band" =~ ^[0-9]+$ ]] || fail "band search gave no code"
        echo "band search: code $band" >&2
        delay_band=$band
    else
        # the bands whose frequency at the target lies in 16 times 44 to 56 MHz, one band wider at
        # each end, because the searches read the ring unsettled
        search_deck fast "$target" 896e6 0
        search_deck slow "$target" 704e6 0
        spice fast.sp fast.log
        spice slow.sp slow.log
        read -r _ first _ _ _ < <(grep '^edges' "$run/fast.txt") || fail "no edges line in fast.txt"
        read -r _ code fcode last _ < <(grep '^edges' "$run/slow.txt") || fail "no edges line in slow.txt"
        [[ "$first" =~ ^[0-9]+$ && "$last" =~ ^[0-9]+$ ]] || fail "the range searches gave no codes"
        awk -v f="$fcode" 'BEGIN { exit !(f >= 704e6) }' || fail "band $code runs under 704 MHz at $target V"

        # each candidate at the low edge, the target and as far above it, settled as the model bench
        # settles its sweeps; the least slope across the three points picks the band. the divider
        # delay is timed in the candidate nearest 800 MHz instead, as the model bench times it,
        # because the delay deck needs 711 MHz at vdda/2 and the least-gain band can run slower
        upper=$(awk -v a="$lo_on" -v t="$target" 'BEGIN { printf "%.6f", 2 * t - a }')
        settled_sweep_deck select "$first" "$last" "" 24e-9 "$vcore" "$vcore" one "$lo_on" "$target" "$upper"
        spice select.sp select.log
        "$model" band-table 8 "$run/select_windows.txt" "$run/select" > "$run/select_bands.txt" || fail "candidate table"
        read -r band kvco candidates delay_band < <(awk -v lo="$lo_on" -v up="$upper" '
            $1 == "curve" && $6 >= 704e6 && $6 <= 896e6 {
                n++
                gain = ($4 - $8) / (up - lo) / 1e6
                if (gain < 0) gain = -gain
                if (best == "" || gain < best) { best = gain; band = $2 }
                d = $6 - 800e6
                if (d < 0) d = -d
                if (near == "" || d < near) { near = d; centre = $2 }
            }
            END { if (n) printf "%d %.4f %d %d\n", band, best, n, centre }' "$run/select_bands.txt") \
            || fail "no candidate runs at 704 to 896 MHz at $target V"
        [[ "$band" =~ ^[0-9]+$ ]] || fail "no candidate runs at 704 to 896 MHz at $target V"
        echo "edge_kvco_mhz_v = $kvco"
        echo "edge_candidates = $candidates"
        echo "edge_delay_band = $delay_band"
    fi

    # the model's figures for the searched band only, on a curve of its own at the corner's vcore.
    # the bias settles for 300 ns under the ring's load before the first point, as it has in the
    # loop, and 200 ns more at each point. with 3 periods a point the ff curve ran 0.3% slow of the
    # ring locked in the loop, and with 40 ns the extracted ring's lock point at ss sat 23 mV under
    # the transistors', which were still creeping up at 2 us as the clear bits' plates charged
    # (doc/notes/ring-plate-creep.md)
    # near the low edge the target itself is a point, in place of any within 50 mV of it
    read -r -a curve_points < <(awk -v v="$vdd" -v t="$target" -v edge=$([ "$mode" = edge ] && echo 1 || echo 0) 'BEGIN {
        n = split("4 6 9 12 15 18 20", k)
        for (i = 1; i <= n; i++) {
            p = v * k[i] / 24
            if (edge && !done && p > t) {
                printf "%.6f ", t
                done = 1
            }
            if (!edge || (p - t > 0.05 || t - p > 0.05))
                printf "%.6f ", p
        }
        print ""
    }')
    POINT_SETTLE=200e-9 settled_sweep_deck sweep "$band" "$band" "" 300e-9 "$vcore" "$vcore" one "${curve_points[@]}"
    spice sweep.sp sweep.log
    "$model" band-table 8 "$run/sweep_windows.txt" "$run/sweep" > "$run/bands.txt" || fail "band table"
    block_figures "$band" "$delay_band"
    {
        echo "# generated by benches/loop.sh at corner ${SIGNOFF_CORNER:-?} for band $band alone"
        cat "$run/blocks.txt" "$run/bands.txt"
    } > "$run/params.txt"

    if [ "$mode" = edge ]; then
        fref=$(awk -v t="$target" '$1 == "curve" { for (k = 3; k < NF; k += 2) if ($k == t) print $(k + 1) / 16 }' "$run/bands.txt")
        [ -n "$fref" ] || fail "no curve point at the edge target $target V"
        awk -v f="$fref" 'BEGIN { exit !(f >= 44e6 && f <= 56e6) }' \
            || fail "band $band needs a $fref Hz reference at $target V, outside 44 to 56 MHz"
        echo "edge_target_v = $target"
        echo "edge_fref_mhz = $(awk -v f="$fref" 'BEGIN { print f / 1e6 }')"
    fi
fi

# closed loop from the searched band with vctrl at the window centre. hold stays high
# for the first 300 ns, so the ring and its bias settle before the loop closes, and the
# reference first rises at least 5 ns after hold falls, placed from the divider's phase.
# the macro's reference rises at 305 ns, at whatever phase the divider has
bank=""
for k in 0 1 2 3 4 5; do
    bank+="vb$k b$k 0 {$(( (band >> k) & 1 ))*vdd}"$'\n'
done

# the whole top at the search's lock point; near the low edge only the loop itself, because
# outdiv and outbuf sit behind the ring's tap buffer and are most of the devices that switch.
# the extracted macro is flat, its inner nets named as x1_n for x1/n
top_include="$root/benches/top_wires.spice"
if [ "$mode" = macro ]; then
    top_include=/dev/null
    top="xtop ref_in b0 b1 b2 b3 b4 b5 hold en s0 s1 clk_out ref_clk div_clk div4 lo hi vctrl vdda vcore 0 elkdroopclock
cload clk_out 0 100f
.ic v(vctrl)={vdd/2} v(xtop.xlf_mid)={vdd/2}
.ic v(xtop.xpath_xring_n1)=0 v(xtop.xpath_xring_n2)={vcore} v(xtop.xpath_xring_n3)=0"
    probes="v(ref_clk) v(div_clk) v(clk_out) v(vctrl) v(xtop.xlf_mid) i(vdda) i(vcore)"
elif [ "$mode" = centre ]; then
    top="xtop ref_in b0 b1 b2 b3 b4 b5 hold en s0 s1 clk_out ref_clk div_clk div4 lo hi vctrl vdda vcore 0 elkdroopclock
cload clk_out 0 100f
.ic v(vctrl)={vdd/2} v(xtop.xlf.mid)={vdd/2}
$(ring_start xtop.xpath.xring)"
    probes="v(ref_clk) v(div_clk) v(clk_out) v(vctrl) v(xtop.xlf.mid) i(vdda) i(vcore)"
else
    top="xtop ref_in b0 b1 b2 b3 b4 b5 hold en ref_clk div_clk div4 lo hi vctrl vdda vcore 0 loop_alone
.ic v(vctrl)={vdd/2} v(xtop.xlf.mid)={vdd/2}
$(ring_start xtop.xpath.xring)"
    probes="v(ref_clk) v(div_clk) v(vctrl) v(xtop.xlf.mid)"
fi

# NAME.sp: the loop for STOP seconds with the reference's first rise at DELAY, written to NAME.txt
loop_deck() {
    local name=$1 stop=$2 delay=$3
    cat > "$run/$name.sp" <<DECK
* elkdroopclock closed loop
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$top_include"
vdda vdda 0 {vdd}
vcore vcore 0 {vcore}
ven en 0 {vdd}
vhold hold 0 pwl(0 {vdd} 300n {vdd} 300.2n 0)
vs0 s0 0 0
vs1 s1 0 0
$bank
vref ref_source 0 pulse(0 {vdd} $delay 200p 200p {0.45/$fref - 200p} {1/$fref})
rref ref_source ref_in 50
cpad ref_in 0 1p
$top
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 25p $stop 0 25p
wrdata $name.txt $probes
.endc
.end
DECK
}

# the hold phase runs first, and the reference's first rise is placed from the divider's last
# rises in it. with the divider 0.725 of a reference period behind a 45% reference, the
# detector gives vdda/2, where the filter stands when hold falls, on the slope that the loop
# locks on. at the window centre the divider starts 45 degrees further behind, a step of a
# quarter of vdda at the detector, so that every point compares the response to the same step
# and not to the divider's chance phase, which gave vctrl swings of 63 to 418 mV.
# near the low edge the lock point lies about 40 degrees from the detector's fold, and from an
# arbitrary divider phase the capture crossed it, so the step is zero there
step_deg=45
[ "$mode" = edge ] && step_deg=0
ref_delay=305n
if [ "$mode" != macro ]; then
    loop_deck hold 300n 1
    spice hold.sp hold.log
    lag=$(awk -v s="$step_deg" 'BEGIN { printf "%.6f", 0.725 + s / 360 }')
    ref_delay=$(awk -v level="$half" -v fref="$fref" -v lag="$lag" '
        NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(div_clk)") c = i; next }
        c && previous != "" && previous < level && $c >= level {
            rises[n++] = t + (level - previous) / ($c - previous) * ($1 - t)
        }
        { t = $1; previous = c ? $c : "" }
        END {
            if (n < 3) exit 1
            period = (rises[n - 1] - rises[n - 3]) / 2
            k = 0
            while (rises[n - 1] + k * period - lag / fref < 305e-9) k++
            printf "%.6e\n", rises[n - 1] + k * period - lag / fref
        }' "$run/hold.txt") || fail "fewer than three divider rises while hold is high"
    delay_ns=$(awk -v d="$ref_delay" 'BEGIN { print d * 1e9 }')
    if [ "$mode" = edge ]; then
        echo "edge_ref_delay_ns = $delay_ns"
    else
        echo "step_ref_delay_ns = $delay_ns"
        echo "step_set_deg = $step_deg"
    fi
fi
loop_deck loop 2u "$ref_delay"
spice loop.sp loop.log

# figures, from the measurement code
wave=$run/loop.txt
"$meas" lock "$wave" "v(ref_clk)" "v(div_clk)" "$half" 20
echo "band = $band"
if [ "$mode" = edge ]; then
    "$model" step "$run/params.txt" "$band" "$wave" 300e-9 "$run/step_compare.txt" || fail "model step"
    exit 0
fi
# the spurs of the worst of the windows of ten divider cycles, and their spread
"$meas" spur_windows "$wave" "v(clk_out)" "$half_core" "$fref" 1e-6 2e-6 "v(div_clk)" "$half" 10
idda=$("$meas" mean "$wave" "i(vdda)" 1e-6 2e-6 | awk '$1 == "mean" { print $3 }')
icore=$("$meas" mean "$wave" "i(vcore)" 1e-6 2e-6 | awk '$1 == "mean" { print $3 }')
[ -n "$idda" ] && [ -n "$icore" ] || { echo "loop: no supply current" >&2; exit 1; }
awk -v a="$idda" -v c="$icore" -v vd="$vdd" -v vc="$SIGNOFF_VCORE" \
    'BEGIN { printf "power_mw = %.4f\n", -1000 * (a * vd + c * vc) }'
[ "$mode" != macro ] || exit 0

# the model from the transistors' state at release, vctrl compared over each reference period
"$model" step "$run/params.txt" "$band" "$wave" 300e-9 "$run/step_compare.txt" || fail "model step"
