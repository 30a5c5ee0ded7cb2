#!/usr/bin/env bash
# generator of phase_noise_tt.png: runs benches/noise.sh at tt on the schematic,
# then build/bin/jitter, and plots the output phase noise by source. needs
# gnuplot (apt-get install -y gnuplot-nox). the loop parameters come from a
# model bench run at tt if one is there, otherwise from the fixed set below.
# with FROM=build/signoff/NAME both come from that signoff run's model bench at tt.
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$PWD
out=doc/plots
work=$root/build/phase_noise
command -v gnuplot > /dev/null || { echo "phase noise plot: gnuplot is not installed" >&2; exit 1; }
make -s -C model "$root/build/bin/jitter"
mkdir -p "$work"

if [ -n "${FROM:-}" ]; then
    mkdir -p "$work/noise"
    cp "$FROM/spec/model/tt/noise/noise_params.txt" "$work/noise/noise_params.txt"
    # the loop of the band whose 800 MHz point gave the worst jitter
    rj_band=$(awk '$1 == "rj_band" && $2 == "=" { print $3 }' "$FROM/spec/model/tt/command.log")
    rj_vcore=$(awk '$1 == "rj_vcore_v" && $2 == "=" { print $3 }' "$FROM/spec/model/tt/command.log")
    [ -n "$rj_band" ] && [ -n "$rj_vcore" ] || { echo "phase noise plot: no rj_band or rj_vcore_v in $FROM/spec/model/tt/command.log" >&2; exit 1; }
    cp "$FROM/spec/model/tt/jitter/loop_params_${rj_band}_$rj_vcore.txt" "$work/loop_params.txt"
    source_note="noise and loop from the model bench at tt, signoff run"
    netlist="extracted ring"
else
    netlist="schematic"

    {
        cat <<DECK
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param vcore=1.8
DECK
    } > "$work/header.spice"
    cat spice/ref_rx.spice spice/xor_pd.spice spice/lpf.spice spice/bias.spice spice/ring.spice \
        spice/div16.spice spice/outdiv.spice spice/outbuf.spice > "$work/cells.spice"
    SIGNOFF_HEADER=$work/header.spice SIGNOFF_NETLIST=$work/cells.spice SIGNOFF_VDD=1.8 SIGNOFF_VCORE=1.8 \
    SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt bash benches/noise.sh "$work/noise"

    # the model bench's tt loop, or the filter of spice/lpf.spice with the budget's gains
    model_loop=$(grep -rl --include='*.txt' '^kvco_hz_per_v = ' build/signoff/elkdroopclock.sim.model/spec/model/tt 2>/dev/null | head -1 || true)
    if [ -n "$model_loop" ]; then
        cp "$model_loop" "$work/loop_params.txt"
        source_note="loop from $model_loop"
    else
        cat > "$work/loop_params.txt" <<PARAMS
kpd_v_per_rad = 0.573
kvco_hz_per_v = 40e6
r1_ohm = 20e3
c1_f = 0.72e-12
r2_ohm = 60e3
c2_f = 0.24e-12
rpd_ohm = 440
n_div = 16
fref_hz = 50e6
fout_hz = 800e6
divider_delay_s = 0
vdda_v = 1.8
PARAMS
        source_note="fixed loop: Kpd 0.573 V/rad, Kvco 40 MHz/V, filter of spice/lpf.spice"
    fi
fi
build/bin/jitter "$work/noise/noise_params.txt" "$work/loop_params.txt" "$work/psd.txt" | tee "$work/jitter.txt"
rj=$(awk '$1 == "rj_ps" { print $3 }' "$work/jitter.txt")
[ -n "$rj" ] || { echo "phase noise plot: jitter gave no figure" >&2; exit 1; }

gnuplot <<PLOT
set terminal pngcairo size 640,420 font ",10"
set output "$out/phase_noise_tt.png"
set title "output phase noise by source at 800 MHz, tt (estimate from ISF and .noise, $netlist)\n$source_note, rj $rj ps rms"
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set xrange [1e4:2.5e7]
set format x "10^{%L}"
set grid
set key bottom left
plot "$work/psd.txt" using 1:7 with lines dt 2 lw 1 lc rgb "#808080" title "ring, free running", \
     "" using 1:6 with lines lw 4 lc rgb "#000000" title "total", \
     "" using 1:2 with lines lw 2 lc rgb "#4080ff" title "ring", \
     "" using 1:5 with lines lw 1 lc rgb "#c06020" title "filter resistors", \
     "" using 1:4 with lines lw 1 lc rgb "#208040" title "detector", \
     "" using 1:3 with lines lw 1 lc rgb "#a02060" title "receiver"
PLOT
echo "phase noise plot: $out/phase_noise_tt.png"
