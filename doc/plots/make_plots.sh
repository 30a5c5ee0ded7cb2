#!/usr/bin/env bash
# remakes ring_tuning_tt.png and lock_tt.png from fresh typical-corner runs
# of the ring and loop benches, or with FROM=build/signoff/NAME from the
# typical-corner runs of a whole signoff run, which also gives
# bandwidth_held.png from the model bench at tt, ss and ff; needs gnuplot. both benches hold
# the extracted ring, so the titles say so; NETLIST names another source.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=doc/plots
command -v gnuplot > /dev/null || { echo "plots: gnuplot is not installed" >&2; exit 1; }

if [ -n "${FROM:-}" ]; then
    ring=$FROM/spec/ring/tt/ring_table.txt
    loop=$FROM/spec/loop/tt/loop.txt
    source_note="signoff run"
else
    if [ "${REUSE:-0}" != 1 ]; then
        signoff sim signoff/elkdroopclock.toml ring --corner tt
        signoff sim signoff/elkdroopclock.toml loop --corner tt
    fi
    ring=build/signoff/elkdroopclock.sim.ring/spec/ring/tt/ring_table.txt
    loop=build/signoff/elkdroopclock.sim.loop/spec/loop/tt/loop.txt
    source_note="signoff sim"
fi
netlist=${NETLIST:-extracted ring}
for file in "$ring" "$loop"; do
    [ -s "$file" ] || { echo "plots: $file is missing" >&2; exit 1; }
done

# tuning curves, one line a band
sort -k1,1n -k2,2g "$ring" | awk 'NR > 1 && $1 != band { print "" } { print; band = $1 }' > build/ring_curves.txt
gnuplot <<PLOT
set terminal pngcairo size 640,480 font ",10"
set output "$out/ring_tuning_tt.png"
set title "ring tuning curves, all 64 bands, tt ($netlist, ring bench, $source_note)"
set xlabel "vctrl (V)"
set ylabel "frequency (MHz)"
set grid
set key off
set object 1 rect from graph 0, first 704 to graph 1, first 896 fc rgb "#e8f0ff" behind
# guarded window, 0.25 to 0.75 of vdda at 1.8 V
set arrow 1 from 0.45, graph 0 to 0.45, graph 1 nohead dt 2 lc rgb "#c03030"
set arrow 2 from 1.35, graph 0 to 1.35, graph 1 nohead dt 2 lc rgb "#c03030"
plot "build/ring_curves.txt" using 2:3 with linespoints pt 7 ps 0.3 lw 1 lc rgb "#204080"
PLOT

# lock transient, every 20th point
awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(vctrl)") column = i; next } NR % 20 == 0 { print $1 * 1e6, $column }' "$loop" > build/lock_vctrl.txt
gnuplot <<PLOT
set terminal pngcairo size 640,360 font ",10"
set output "$out/lock_tt.png"
set title "lock from the searched band with a phase error, tt ($netlist, loop bench, $source_note)"
set xlabel "time (us)"
set ylabel "vctrl (V)"
set grid
set key off
plot "build/lock_vctrl.txt" using 1:2 with lines lw 1 lc rgb "#204080"
PLOT
# bandwidth over the held window at the three corners, from a whole signoff run only
if [ -n "${FROM:-}" ]; then
    for corner in tt ss ff; do
        held=$FROM/spec/model/$corner/held_points.txt
        [ -s "$held" ] || { echo "plots: $held is missing" >&2; exit 1; }
        grep -v '^#' "$held" > build/held_$corner.txt
    done
    gnuplot <<PLOT
set terminal pngcairo size 640,480 font ",10"
set output "$out/bandwidth_held.png"
set title "bandwidth over the held window at vcore 1.71 to 1.89 V, serving bands (model, $netlist)"
set xlabel "vctrl (V)"
set ylabel "bandwidth (MHz)"
set grid
set yrange [0:5]
set key top left
set arrow 1 from graph 0, first 1 to graph 1, first 1 nohead dt 2 lc rgb "#c03030"
set arrow 2 from graph 0, first 4 to graph 1, first 4 nohead dt 2 lc rgb "#c03030"
plot "build/held_tt.txt" using 2:4 with points pt 7 ps 0.3 lc rgb "#204080" title "tt", \
     "build/held_ss.txt" using 2:4 with points pt 7 ps 0.3 lc rgb "#c06020" title "ss", \
     "build/held_ff.txt" using 2:4 with points pt 7 ps 0.3 lc rgb "#208040" title "ff"
PLOT
    echo "plots: $out/bandwidth_held.png"
fi
echo "plots: $out/ring_tuning_tt.png $out/lock_tt.png"
