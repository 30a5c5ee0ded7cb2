#!/usr/bin/env bash
# usage: benches/noise.sh RUN_DIR
# every figure in RUN_DIR/noise_params.txt is an estimate from simulated
# sensitivities and .noise, since ngspice devices are silent in transient.
set -euo pipefail

root=$PWD
run=${1:?usage: benches/noise.sh RUN_DIR}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_VCORE:?}" "${SIGNOFF_TEMP:?}"
mkdir -p "$run"
run=$(cd "$run" && pwd)

vdd=$SIGNOFF_VDD
vcore=$SIGNOFF_VCORE
half_core=$(awk -v v="$vcore" 'BEGIN { print v / 2 }')
target=800e6
fref=50e6
kicks=24
spacing=3
phases=12

fail() { echo "noise: $*" >&2; exit 1; }

# ngspice exits 0 after many errors, so its log is read as well
spice() {
    local deck=$1 log=$2
    if ! (cd "$run" && ngspice -b "$deck" > "$log" 2>&1); then
        fail "ngspice failed on $deck, see $run/$log"
    fi
    if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small|failed!|no such vector|measure.*failed' "$run/$log"; then
        grep -Ei 'error|fatal|aborted|too small|failed|no such vector' "$run/$log" | head -5 >&2
        fail "$deck reported an error, see $run/$log"
    fi
}

# a figure must be a finite number
number() {
    [[ "$2" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "$1 is not a number: '$2'"
}

# value of NAME from a file of 'name = value' lines
lookup() {
    local value
    value=$(awk -v key="$1" '$1 == key && $2 == "=" { print $3; n++ } END { exit n != 1 }' "$2") \
        || fail "$1 missing or repeated in $2"
    number "$1" "$value"
    echo "$value"
}

header() {
    cat <<DECK
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
DECK
}

# ring nodes

# every internal node of the ring, read from the netlist, so a redesign needs no edit here
ring_nodes() {
    awk '
        tolower($1) == ".subckt" && tolower($2) == "ring" { inside = 1; for (i = 3; i <= NF; i++) port[$i] = 1; next }
        inside && tolower($1) == ".ends" { exit }
        !inside || /^[*+]/ || NF < 3 { next }
        {
            sub(/\$.*/, "")
            kind = tolower(substr($1, 1, 1))
            last = 3
            if (kind == "m") last = 5
            if (kind == "x") { for (last = 2; last < NF && index($(last + 1), "=") == 0; last++); last-- }
            for (i = 2; i <= last; i++)
                if (!($i in port) && $i != "0" && !($i in seen)) { seen[$i] = 1; print $i }
        }
    ' "$SIGNOFF_NETLIST"
}
mapfile -t nodes < <(ring_nodes)
# a loop, not grep -q on a pipe, whose early exit under pipefail failed the check at random
declare -A present
for node in "${nodes[@]}"; do present[$node]=1; done
for n in n1 n2 n3; do
    [ -n "${present[$n]:-}" ] || fail "the ring has no node $n"
done
(( ${#nodes[@]} < 400 )) || fail "too many ring nodes (${#nodes[@]})"

set_code() {
    for k in 0 1 2 3 4 5; do
        printf '  let b = %s*(floor(%s/%d) - 2*floor(%s/%d))\n  alter vb%d dc = $&b\n' "$vdd" "$1" $((1 << k)) "$1" $((2 << k)) $k
    done
}

# the operating point of the ring fails at ff, -40 C, where the plates behind
# off switches nearly float, so the transient decks take the ring bench's
# options. the .noise deck must not, because KLU breaks .noise.
convergence="option klu gmin=1e-10 rshunt=1e12"

# the ring with its bias and div16, drawn exactly as in the model bench's band
# sweep, whose operating point converged at every band and corner where this
# deck's own, with outdiv and ideal control sources, once ran on without end
ring_bench() {
    cat <<DECK
.include "$root/benches/top_wires.spice"
vdda vdda 0 {vdd}
vcore vcore 0 pwl(0 {vcore} 1 {vcore})
ven en_s 0 {vdd}
ren en_s en 1k
vctl vctrl_s 0 pwl(0 {vdd/2} 1 {vdd/2})
rctl vctrl_s vctrl 1k
$(for k in 0 1 2 3 4 5; do echo "vb$k b${k}_s 0 0"; echo "rb$k b${k}_s b$k 1k"; done)
xpath vctrl b0 b1 b2 b3 b4 b5 en ck vdda vcore 0 ring_path
xdiv ck div div4 vdda 0 div16
.ic v(xpath.xring.n1)=0 v(xpath.xring.n2)={vcore} v(xpath.xring.n3)=0
DECK
}

# band and period

# successive approximation at vdda/2 for the band nearest 800 MHz, unless
# NOISE_BAND gives it. each trial counts three periods in 20 ns, which holds
# down to about 300 MHz, below the slowest band at ss.
if [ -n "${NOISE_BAND:-}" ]; then
    [[ "$NOISE_BAND" =~ ^[0-9]+$ ]] && (( NOISE_BAND <= 63 )) || fail "NOISE_BAND must be a code from 0 to 63"
    search="let code = $NOISE_BAND"
else
    search=$(cat <<DECK
let code = 0
let bit = 32
while bit >= 1
  let trial = code + bit
$(set_code trial)
  tran 20p 20n 0 20p
  meas tran ta when v(xpath.xring.n1)=$half_core rise=2
  meas tran tb when v(xpath.xring.n1)=$half_core rise=5
  let f = 3/(tb - ta)
  if f >= target
    let code = trial
  end
  destroy all
  let bit = floor(bit/2)
end
let next = code + 1
if next > 63
  let next = 63
end
$(set_code next)
tran 20p 20n 0 20p
meas tran ta when v(xpath.xring.n1)=$half_core rise=2
meas tran tb when v(xpath.xring.n1)=$half_core rise=5
let fnext = 3/(tb - ta)
destroy all
$(set_code code)
tran 20p 20n 0 20p
meas tran ta when v(xpath.xring.n1)=$half_core rise=2
meas tran tb when v(xpath.xring.n1)=$half_core rise=5
let fcode = 3/(tb - ta)
destroy all
if abs(fnext - target) < abs(fcode - target)
  let code = next
end
DECK
)
fi

cat > "$run/period.sp" <<DECK
* ring period and swing at the noise band
$(header)
$(ring_bench)
.control
set num_threads=1
option method=trap
$convergence
let target = $target
$search
$(set_code code)
tran 20p 20n 0 20p
meas tran ta when v(xpath.xring.n1)=$half_core rise=4
meas tran tb when v(xpath.xring.n1)=$half_core rise=12
meas tran vhigh max v(xpath.xring.n1) from=10n to=20n
meas tran vlow min v(xpath.xring.n1) from=10n to=20n
let period = (tb - ta)/8
echo "band = \$&code" > period.txt
echo "period_s = \$&period" >> period.txt
echo "node_high_v = \$&vhigh" >> period.txt
echo "node_low_v = \$&vlow" >> period.txt
.endc
.end
DECK
spice period.sp period.log
band=$(lookup band "$run/period.txt")
period=$(lookup period_s "$run/period.txt")
vhigh=$(lookup node_high_v "$run/period.txt")
vlow=$(lookup node_low_v "$run/period.txt")
awk -v t="$period" -v h="$vhigh" -v l="$vlow" -v c="$vcore" \
    'BEGIN { exit !(t > 0.5e-9 && t < 2.5e-9 && h - l > 0.5 * c) }' \
    || fail "ring at band $band does not oscillate properly (period $period s, swing $vlow to $vhigh V)"
mid=$(awk -v h="$vhigh" -v l="$vlow" 'BEGIN { printf "%.6g", (h + l) / 2 }')

# impulse sensitivity

# small charge kicks on n1, three cycles apart, each a little later in the
# cycle than the one before. the ring settles within a cycle of a kick, so the
# clean cycle before each kick gives the local period, and the shift is the
# crossing time against that period.
settle=6
kick_width=8e-12
kick_charge=$(awk -v h="$vhigh" -v l="$vlow" 'BEGIN { printf "%.4g", 2e-15 * (h - l) / 1.8 }')
read -r kick_list stop < <(awk -v t="$period" -v k="$kicks" -v s="$spacing" -v st="$settle" \
    -v q="$kick_charge" -v w="$kick_width" '
    BEGIN {
        edge = 2e-12
        amp = q / (w + edge)
        for (i = 0; i < k; i++) {
            t0 = st * t + i * s * t + (i / k) * t
            list = list sprintf(",%.6e,0,%.6e,%.6e,%.6e,%.6e,%.6e,0", t0, t0 + edge, amp, t0 + edge + w, amp, t0 + 2 * edge + w)
        }
        printf "%s %.6e\n", substr(list, 2), (st + k * s + 3) * t
    }')
kick_list=${kick_list//,/ }
step=$(awk -v t="$period" 'BEGIN { printf "%.6e", t / 200 }')

# node voltages at the frozen phases, over the clean cycle before the last crossing
freeze_lines=""
for (( j = 0; j < phases; j++ )); do
    freeze_lines+="let tf = t0 + $j*$period/$phases"$'\n'
    for n in "${nodes[@]}"; do
        freeze_lines+="meas tran hold find v(xpath.xring.$n) at=\$&tf"$'\n'
        freeze_lines+="echo \"$j $n \$&hold\" >> freeze.txt"$'\n'
    done
done

cat > "$run/isf.sp" <<DECK
* impulse sensitivity of the ring, charge kicks on n1
$(header)
$(ring_bench)
ikick 0 xpath.xring.n1 pwl(0 0 $kick_list)
.control
set num_threads=1
set wr_singlescale
option method=trap
$convergence
$(set_code "$band")
tran $step $stop 0 $step
wrdata kicked.txt v(xpath.xring.n1)
meas tran tlast when v(xpath.xring.n1)=$mid rise=last
let t0 = tlast - $period
echo "* phase node volts" > freeze.txt
$freeze_lines
.endc
.end
DECK
spice isf.sp isf.log

(cd "$run" && awk -v mid="$mid" -v t="$period" -v k="$kicks" -v s="$spacing" -v st="$settle" \
    -v q="$kick_charge" -v w="$kick_width" '
    BEGIN {
        first = 1
        while ((getline line < "kicked.txt") > 0) {
            split(line, f, " ")
            if (f[1] !~ /^[-+0-9.eE]+$/) continue
            tt = f[1] + 0; vv = f[2] + 0
            if (!first && vp < mid && vv >= mid && tt > tp) cross[++n] = tp + (mid - vp) * (tt - tp) / (vv - vp)
            tp = tt; vp = vv; first = 0
        }
        if (n < st + k * s) { print "too few crossings: " n > "/dev/stderr"; exit 1 }
        for (i = 0; i <= k; i++) {
            at = st * t + i * s * t + (i / k) * t
            for (c[i] = n; c[i] >= 1 && cross[c[i]] >= at; c[i]--);
            if (c[i] < 3 || (i > 0 && c[i] - c[i - 1] < 3)) { print "kick " i " has no clean cycle before it" > "/dev/stderr"; exit 1 }
        }
        for (i = 0; i < k; i++) {
            before = cross[c[i]] - cross[c[i] - 1]
            after = cross[c[i + 1]] - cross[c[i + 1] - 1]
            local = (before + after) / 2
            if (local < 0.9 * t || local > 1.1 * t) { print "local period off at kick " i > "/dev/stderr"; exit 1 }
            shift = cross[c[i + 1]] - cross[c[i]] - (c[i + 1] - c[i]) * local
            at = st * t + i * s * t + (i / k) * t + w / 2 + 2e-12
            phase = (at - cross[c[i]]) / local
            phase -= int(phase)
            # an earlier crossing is a phase advance
            printf "%.6f %.6e\n", phase, -2 * 3.14159265358979 * shift / local / q
        }
    }' < /dev/null > isf_raw.txt 2> isf_awk.log) \
    || fail "impulse sensitivity failed: $(cat "$run/isf_awk.log")"
sort -g "$run/isf_raw.txt" > "$run/isf.txt"
(( $(wc -l < "$run/isf.txt") == kicks )) || fail "impulse sensitivity has the wrong number of kicks"
(( $(grep -vc '^\*' "$run/freeze.txt") == phases * ${#nodes[@]} )) || fail "frozen node voltages are incomplete"
awk '$1 != "*" && $3 !~ /^[-+0-9.eE]+$/ { exit 1 }' "$run/freeze.txt" || fail "a frozen node voltage is not a number"

# device noise at frozen phases

# n2 and n3 are held by ideal sources, which also keeps the other stages'
# noise out. every other ring node is held through 1 GH, a short at dc and
# open at every noise frequency, so the devices see the cycle's own bias and
# n1 is free for .noise. the noise is referred to a current into n1.
holds=""
for n in "${nodes[@]}"; do
    case $n in
        n2|n3) holds+="vh_$n xpath.xring.$n 0 0"$'\n' ;;
        *) holds+="vh_$n h_$n 0 0"$'\n'"lh_$n h_$n xpath.xring.$n 1e9"$'\n' ;;
    esac
done
f0=$(awk -v t="$period" 'BEGIN { printf "%.6e", 1 / t }')
noise_lines=""
for (( j = 0; j < phases; j++ )); do
    noise_lines+=$(awk -v j="$j" '$1 == j { printf "alter vh_%s dc = %s\n", $2, $3 }' "$run/freeze.txt")$'\n'
    noise_lines+=$(cat <<DECK
op
noise v(xpath.xring.n1) iin dec 10 1k 10g 1
setplot noise1
write noise_$j.raw
ac lin 1 $f0 $f0
let cnode = imag(1/v(xpath.xring.n1))/(2*pi*$f0)
echo "$j \$&cnode" >> cnode.txt
destroy all
DECK
)$'\n'
done

cat > "$run/ring_noise.sp" <<DECK
* ring device noise at frozen phases of the cycle
$(header)
.include "$root/benches/top_wires.spice"
vdda vdda 0 {vdd}
vcore vcore 0 {vcore}
ven en 0 {vdd}
vctl vctrl 0 {vdd/2}
$(for k in 0 1 2 3 4 5; do echo "vb$k b$k 0 $(( (band >> k) & 1 ? 1 : 0 ))"; done | awk -v v="$vdd" '{ $4 = $4 * v; print }')
xpath vctrl b0 b1 b2 b3 b4 b5 en ck vdda vcore 0 ring_path
cck ck 0 10f
iin 0 xpath.xring.n1 dc 0 ac 1
$holds
.control
set num_threads=1
set sqrnoise
set filetype=ascii
echo "* phase farad" > cnode.txt
$noise_lines
.endc
.end
DECK
spice ring_noise.sp ring_noise.log
for (( j = 0; j < phases; j++ )); do
    grep -q '^No. Points: *71$' "$run/noise_$j.raw" 2>/dev/null || fail "noise spectrum at phase $j is missing or short"
done
(( $(grep -vc '^\*' "$run/cnode.txt") == phases )) || fail "node capacitance is missing"

# ring phase noise

# the flicker of each device is one process that the bias modulates over the
# cycle, so its ISF-weighted amplitude is averaged before the devices add in
# power. lvt devices fall faster than 1/f, so the sum is fitted as a power of f.
(cd "$run" && awk -v J="$phases" -v f0="$f0" -v swing="$(awk -v h="$vhigh" -v l="$vlow" 'BEGIN { print h - l }')" '
    function interp(x,    i, a, b, xa, xb) {
        for (i = 1; i <= K; i++) if (theta[i] > x) break
        if (i == 1) { a = K; b = 1; xa = theta[K] - 1; xb = theta[1] }
        else if (i > K) { a = K; b = 1; xa = theta[K]; xb = theta[1] + 1 }
        else { a = i - 1; b = i; xa = theta[a]; xb = theta[b] }
        return h[a] + (h[b] - h[a]) * (x - xa) / (xb - xa)
    }
    function at(x,    i) {
        for (i = 2; i < points; i++) if (fr[i] >= x) break
        return exp(log(s[i - 1]) + (log(s[i]) - log(s[i - 1])) * (log(x) - log(fr[i - 1])) / (log(fr[i]) - log(fr[i - 1])))
    }
    # ascii raw file of one noise run into fr, s (input-referred) and val
    function readraw(file,    line, a, n, mode, point, column, i, inp, outp) {
        delete name; delete val
        mode = ""; vars = 0
        while ((getline line < file) > 0) {
            if (line ~ /^No\. Variables:/) { split(line, a, ":"); vars = a[2] + 0 }
            else if (line ~ /^Variables:/) mode = "names"
            else if (line ~ /^Values:/) mode = "values"
            else if (mode == "names") { split(line, a, " "); name[a[1] + 1] = a[2] }
            else if (mode == "values") {
                n = split(line, a, " ")
                if (n == 2) { point = a[1] + 1; column = 1; val[point, column] = a[2] + 0 }
                else if (n == 1) val[point, ++column] = a[1] + 0
            }
        }
        close(file)
        for (i = 1; i <= vars; i++) { if (name[i] == "inoise_spectrum") inp = i; if (name[i] == "onoise_spectrum") outp = i }
        if (!inp || !outp || point < 2) return 0
        for (i = 1; i <= point; i++) { fr[i] = val[i, 1]; s[i] = val[i, inp]; gain[i] = val[i, outp] / val[i, inp] }
        return point
    }
    BEGIN {
        pi = 3.14159265358979
        while ((getline line < "isf.txt") > 0) { split(line, f, " "); K++; theta[K] = f[1]; h[K] = f[2] }
        # ISF averages over the cycle, trapezoids on the sorted phases
        for (i = 1; i <= K; i++) {
            j = i % K + 1
            width = (j == 1 ? theta[1] + 1 : theta[j]) - theta[i]
            sum1 += (h[i] + h[j]) / 2 * width
            sum2 += (h[i] * h[i] + h[j] * h[j]) / 2 * width
        }
        while ((getline line < "cnode.txt") > 0) { split(line, f, " "); if (f[1] != "*") { csum += f[2]; nc++ } }
        cnode = csum / nc
        qmax = cnode * swing
        for (p = 0; p < J; p++) {
            n = readraw("noise_" p ".raw")
            if (p == 0) points = n
            if (n < 2 || n != points) { print "noise spectrum " p " is unreadable" > "/dev/stderr"; exit 1 }
            hp = interp(p / J)
            white += hp * hp * at(f0) / J
            mean_floor += at(1e8) / J
            for (i = 1; i <= n; i++) device[i] += s[i] / J
            for (c = 1; c <= vars; c++) {
                if (name[c] !~ /[._]1overf$/) continue
                sources[name[c]] = 1
                for (i = 1; i <= n; i++) weighted[name[c], i] += hp * sqrt(val[i, c] / gain[i]) / J
            }
        }
        # power law through the summed flicker, least squares in log-log
        for (i = 1; i <= points; i++) {
            if (fr[i] < 1e4 * 0.999 || fr[i] > 1e6 * 1.001) continue
            e = 0
            for (d in sources) e += weighted[d, i] ^ 2
            if (e <= 0) { print "no flicker at " fr[i] " Hz" > "/dev/stderr"; exit 1 }
            x = log(fr[i] / 1e6); y = log(e)
            sx += x; sy += y; sxx += x * x; sxy += x * y; m++
        }
        slope = (m * sxy - sx * sy) / (m * sxx - sx * sx)
        level = exp((sy - slope * sx) / m)
        exponent = -slope
        if (m < 5 || exponent <= 0) { print "flicker does not fall with frequency" > "/dev/stderr"; exit 1 }
        corner = 1e6 * (level / white) ^ (1 / exponent)
        # share of each device in the weighted flicker at 100 kHz
        for (i = 1; i < points && fr[i] < 1e5 * 0.999; i++);
        e = 0
        for (d in sources) e += weighted[d, i] ^ 2
        for (d in sources) printf "%.4f %s\n", weighted[d, i] ^ 2 / e, d | "sort -gr > flicker_devices.txt"
        close("sort -gr > flicker_devices.txt")

        # device corner, where the cycle-mean density is twice its floor at 100 MHz
        for (i = points; i >= 1 && device[i] < 2 * mean_floor; i--);
        lw = 3 * white / (2 * (2 * pi * 1e6) ^ 2)
        lt = 3 * (white + level) / (2 * (2 * pi * 1e6) ^ 2)
        printf "gamma_rms = %.4f\n", qmax * sqrt(sum2)
        printf "gamma_dc = %.4f\n", qmax * sum1
        printf "ring_node_cap_f = %.4e\n", cnode
        printf "ring_qmax_c = %.4e\n", qmax
        printf "ring_node_white_a2_hz = %.4e\n", white / sum2
        printf "ring_node_flicker_corner_hz = %.4e\n", (i >= 1 ? fr[i] : 0)
        printf "ring_white_dbc_hz_at_1mhz = %.3f\n", 10 * log(lw) / log(10)
        printf "ring_flicker_corner_hz = %.4e\n", corner
        printf "ring_flicker_exponent = %.4f\n", exponent
        printf "ring_l1mhz_dbc_hz = %.3f\n", 10 * log(lt) / log(10)
    }' < /dev/null > ring_params.txt 2> ring_awk.log) || fail "ring phase noise failed: $(cat "$run/ring_awk.log")"
grep -q '^ring_l1mhz_dbc_hz = ' "$run/ring_params.txt" || fail "ring phase noise gave no figure"
awk '$2 != "=" || $3 !~ /^[-+0-9.eE]+$/ || $3 ~ /nan|inf/ { exit 1 }' "$run/ring_params.txt" \
    || fail "ring phase noise has a garbled figure: $(cat "$run/ring_params.txt")"

# receiver, detector and filter

# the receiver and the detector pass edges, so their noise is taken as edge
# jitter. each switching node's static noise voltage (1 kHz to 100 GHz) is
# divided by its slew at the crossing, and the nodes add as uncorrelated. the
# detector's output noise between edges and the filter's own noise come from
# .noise at low frequency.
edge_nodes="xrx.sx ref_clk xpd.xn pd_out"
slew_lines=""
state_lines=""
low_level=$(awk -v v="$vdd" 'BEGIN { print 0.3 * v }')
high_level=$(awk -v v="$vdd" 'BEGIN { print 0.7 * v }')
for node in $edge_nodes; do
    slew_lines+="meas tran rise trig v($node) val=$low_level rise=2 targ v($node) val=$high_level rise=2"$'\n'
    slew_lines+="meas tran fall trig v($node) val=$high_level fall=2 targ v($node) val=$low_level fall=2"$'\n'
    slew_lines+="let slew = 0.4*$vdd*(1/rise + 1/fall)/2"$'\n'
    slew_lines+="echo \"slew $node \$&slew\" >> periphery.txt"$'\n'
done
for state in low high; do
    level=0
    [ $state = high ] && level=$vdd
    state_lines+="alter vin dc = $level"$'\n'
    for node in $edge_nodes; do
        state_lines+="noise v($node) vin dec 10 1k 100g"$'\n'
        state_lines+="setplot noise2"$'\n'
        state_lines+="let total = onoise_total"$'\n'
        state_lines+="echo \"static $node $state \$&total\" >> periphery.txt"$'\n'
        state_lines+="destroy all"$'\n'
    done
    state_lines+="noise v(pd_out) vin dec 10 1k 100meg"$'\n'
    state_lines+="setplot noise1"$'\n'
    state_lines+="wrdata pd_$state.txt onoise_spectrum"$'\n'
    state_lines+="destroy all"$'\n'
done

cat > "$run/periphery.sp" <<DECK
* receiver and detector edge noise, filter noise
$(header)
vdda vdda 0 {vdd}
vfb fb 0 0
vhold hold 0 0
vin source 0 dc 0 ac 1 pulse(0 {vdd} 2n 200p 200p {0.5/$fref - 200p} {1/$fref})
rin source ref_in 50
cpad ref_in 0 1p
xrx ref_in ref_clk vdda 0 ref_rx
xpd ref_clk fb hold pd_out vdda 0 xor_pd
xlf pd_out vctrl 0 lpf
cw_ref ref_clk 0 4f
cw_pd pd_out 0 3f
cw_vctrl vctrl 0 5f
vdrive drive 0 0 ac 1
xlf2 drive out2 0 lpf
.control
set num_threads=1
set sqrnoise
set wr_singlescale
option method=trap
tran 2p 50n 0 2p
echo "* kind node state value" > periphery.txt
$slew_lines
destroy all
$state_lines
noise v(out2) vdrive dec 10 1k 100meg
setplot noise1
wrdata lpf.txt onoise_spectrum
.endc
.end
DECK
spice periphery.sp periphery.log
(( $(grep -c '^slew .* [0-9.]*E[-+][0-9]*$' "$run/periphery.txt") == 4 )) || fail "a slew measure failed: $(cat "$run/periphery.txt")"
(( $(grep -c '^static .* [0-9.]*E[-+][0-9]*$' "$run/periphery.txt") == 8 )) || fail "a static noise run failed: $(cat "$run/periphery.txt")"
for f in pd_low pd_high lpf; do
    (( $(awk 'NF == 2 && $1 ~ /^[0-9.eE+-]+$/ && $2 ~ /^[0-9.eE+-]+$/' "$run/$f.txt" | wc -l) > 40 )) \
        || fail "noise spectrum $f is missing or short"
done

(cd "$run" && awk '
    function spectrum(file, fr, s,    n, line, f) {
        while ((getline line < file) > 0) { split(line, f, " "); if (f[1] ~ /^[0-9]/) { n++; fr[n] = f[1] + 0; s[n] = f[2] + 0 } }
        close(file)
        return n
    }
    # white and flicker parts as A + B/f, least squares of (A + B/f)/S = 1
    function fit(file,    n, fr, s, i, u, v, saa, sab, sbb, sa, sb, det) {
        n = spectrum(file, fr, s)
        for (i = 1; i <= n; i++) {
            if (fr[i] > 1e7 * 1.001) continue
            u = 1 / s[i]; v = 1 / (fr[i] * s[i])
            saa += u * u; sab += u * v; sbb += v * v; sa += u; sb += v
        }
        det = saa * sbb - sab * sab
        fitA = (sa * sbb - sb * sab) / det
        fitB = (saa * sb - sab * sa) / det
        if (fitB < 0) fitB = 0
    }
    $1 == "slew" { slew[$2] = $3 }
    $1 == "static" { static[$2] += $4 / 2 }
    END {
        ref = static["xrx.sx"] / slew["xrx.sx"] ^ 2 + static["ref_clk"] / slew["ref_clk"] ^ 2
        pd = static["xpd.xn"] / slew["xpd.xn"] ^ 2 + static["pd_out"] / slew["pd_out"] ^ 2
        printf "ref_edge_jitter_s = %.4e\n", sqrt(ref)
        printf "pd_edge_jitter_s = %.4e\n", sqrt(pd)
        fit("pd_low.txt"); a = fitA / 2; b = fitB / 2
        fit("pd_high.txt"); a += fitA / 2; b += fitB / 2
        if (!(a > 0)) { print "detector noise has no white floor" > "/dev/stderr"; exit 1 }
        printf "pd_noise_v2_hz = %.4e\n", a
        printf "pd_flicker_corner_hz = %.4e\n", b / a
        n = spectrum("lpf.txt", fr, s)
        printf "vctrl_resistor_noise_v2_hz = %.4e\n", s[1]
    }' periphery.txt > periphery_params.txt 2> periphery_awk.log) || fail "periphery noise failed: $(cat "$run/periphery_awk.log")"
awk '$2 != "=" || $3 !~ /^[-+0-9.eE]+$/ || $3 ~ /nan|inf/ { exit 1 }' "$run/periphery_params.txt" \
    || fail "periphery noise has a garbled figure: $(cat "$run/periphery_params.txt")"

# cross-check of the ISF, only with NOISE_CHECK=1

# a seeded white current of known density into n1 must give the period jitter
# that the ISF predicts, mean(h^2) (S/2) T^3 / (4 pi^2) with h in rad/C. the
# density is far above the devices' own so that it stands over the solver's
# rounding, and small enough that each cycle's charge stays near 1% of qmax.
if [ "${NOISE_CHECK:-0}" = 1 ]; then
    density=1e-19
    cycles=240
    read -r check_stop < <(awk -v t="$period" -v c="$cycles" -v st="$settle" 'BEGIN { printf "%.6e\n", (st + c + 1) * t }')
    awk -v t="$period" -v stop="$check_stop" -v s="$density" 'BEGIN {
        srand(1)
        dt = t / 100
        sigma = sqrt(s / (2 * dt))
        printf "inoise 0 xpath.xring.n1 pwl(0 0"
        for (k = 1; k * dt <= stop; k++) {
            u = rand(); v = rand()
            if (u < 1e-12) u = 1e-12
            if (k % 6 == 0) printf "\n+"
            printf " %.6e %.6e", k * dt, sigma * sqrt(-2 * log(u)) * cos(2 * 3.14159265358979 * v)
        }
        printf ")\n"
    }' > "$run/check_source.spice"
    cat > "$run/check.sp" <<DECK
* ring period jitter under a seeded white current into n1
$(header)
$(ring_bench)
.include "$run/check_source.spice"
.control
set num_threads=1
set wr_singlescale
option method=trap
$convergence
$(set_code "$band")
tran $step $check_stop 0 $step
wrdata check.txt v(xpath.xring.n1)
.endc
.end
DECK
    spice check.sp check.log
    (cd "$run" && awk -v mid="$mid" -v t="$period" -v st="$settle" -v s="$density" '
        BEGIN {
            pi = 3.14159265358979
            while ((getline line < "isf.txt") > 0) { split(line, f, " "); K++; theta[K] = f[1]; h[K] = f[2] }
            for (i = 1; i <= K; i++) {
                j = i % K + 1
                width = (j == 1 ? theta[1] + 1 : theta[j]) - theta[i]
                sum2 += (h[i] * h[i] + h[j] * h[j]) / 2 * width
            }
            first = 1
            while ((getline line < "check.txt") > 0) {
                split(line, f, " ")
                if (f[1] !~ /^[-+0-9.eE]+$/) continue
                tt = f[1] + 0; vv = f[2] + 0
                if (!first && vp < mid && vv >= mid && tt > tp) cross[++n] = tp + (mid - vp) * (tt - tp) / (vv - vp)
                tp = tt; vp = vv; first = 0
            }
            # differences of successive periods remove the slow drift of the bias
            for (c = st + 2; c < n; c++) {
                d = (cross[c + 1] - cross[c]) - (cross[c] - cross[c - 1])
                sd += d * d; m++
            }
            if (m < 100) { print "too few cycles: " m > "/dev/stderr"; exit 1 }
            printf "check_cycles = %d\n", m
            printf "check_period_jitter_ps = %.4f\n", sqrt(sd / m / 2) * 1e12
            printf "check_predicted_ps = %.4f\n", sqrt(sum2 * s / 2 * t ^ 3 / (4 * pi * pi)) * 1e12
        }' < /dev/null > noise_check.txt 2> check_awk.log) || fail "noise check failed: $(cat "$run/check_awk.log")"
    cat "$run/noise_check.txt" >&2
fi

# parameters for build/bin/jitter
{
    echo "# random-jitter estimate from the ring's impulse sensitivity and .noise, not from a noisy transient"
    echo "# corner ${SIGNOFF_CORNER:-unknown}, ring $(grep -q '^\* ring, extracted' "$SIGNOFF_NETLIST" && echo extracted || echo schematic)"
    echo "temp_k = $(awk -v t="$SIGNOFF_TEMP" 'BEGIN { printf "%.2f", t + 273.15 }')"
    echo "ring_band = $band"
    echo "ring_freq_hz = $f0"
    cat "$run/ring_params.txt" "$run/periphery_params.txt"
} > "$run/noise_params.txt"
echo "noise: estimate written to $run/noise_params.txt" >&2
