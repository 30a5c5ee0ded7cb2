#!/usr/bin/env bash
# closed loop on transistors: band search at the window centre, then 2 us of tracking
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?}
meas=$root/build/bin/meas
fref=50e6
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_VCORE:?}"
[ -x "$meas" ] || { echo "loop: $meas is missing; run make first" >&2; exit 1; }

# ngspice exits 0 after many errors, so its log is read as well
spice() {
    local deck=$1 log=$2
    if ! (cd "$run" && ngspice -b "$deck" > "$log" 2>&1); then
        echo "loop: ngspice failed on $deck, see $run/$log" >&2; exit 1
    fi
    if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small|failed!' "$run/$log"; then
        echo "loop: $deck reported an error, see $run/$log" >&2; grep -Ei 'error|fatal|aborted|too small|failed' "$run/$log" | head -5 >&2; exit 1
    fi
}

sources() {
    cat <<DECK
vdda vdda 0 {vdd}
vcore vcore 0 {vcore}
ven en 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
DECK
}

bits() {
    local code=$1
    for k in 0 1 2 3 4 5; do
        echo "alter vb$k dc = $(( (code >> k) & 1 ))*{vdd}"
    done
}

vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v / 2 }')
half_core=$(awk -v v="$SIGNOFF_VCORE" 'BEGIN { printf "%.4f", v / 2 }')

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

# band search: successive approximation at vctrl = vdda/2, as with hold high,
# ending on the nearer of the last two codes
cat > "$run/search.sp" <<DECK
* band search at the window centre
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/spice/elkdroopclock.spice"
$(sources)
vctrl vctrl 0 {vdd/2}
xpath vctrl b0 b1 b2 b3 b4 b5 en s0 s1 ck clk_out vdda vcore 0 clock_path
xdiv ck div div4 vdda 0 div16
cload clk_out 0 100f
$(ring_start xpath.xring)
.control
set num_threads=1
let target = 16*$fref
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
echo "edges $&code $&fcode $&next $&f"
if abs(f - target) < abs(fcode - target)
  let code = next
end
echo "band $&code" > band.txt
.endc
.end
DECK
spice search.sp search.log
band=$(awk '/^band/ { print $2 }' "$run/band.txt")
[[ "$band" =~ ^[0-9]+$ ]] || { echo "loop: band search gave no code" >&2; exit 1; }
echo "band search: code $band" >&2

# closed loop from the searched band, vctrl at the window centre and the
# reference's first edge a quarter period late
bank=""
for k in 0 1 2 3 4 5; do
    bank+="vb$k b$k 0 {$(( (band >> k) & 1 ))*vdd}"$'\n'
done

cat > "$run/loop.sp" <<DECK
* elkdroopclock closed loop
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/spice/elkdroopclock.spice"
vdda vdda 0 {vdd}
vcore vcore 0 {vcore}
ven en 0 {vdd}
vhold hold 0 0
vs0 s0 0 0
vs1 s1 0 0
$bank
vref ref_source 0 pulse(0 {vdd} 5n 200p 200p {0.45/$fref - 200p} {1/$fref})
rref ref_source ref_in 50
cpad ref_in 0 1p
xtop ref_in b0 b1 b2 b3 b4 b5 hold en s0 s1 clk_out ref_clk div_clk div4 lo hi vctrl vdda vcore 0 elkdroopclock
cload clk_out 0 100f
.ic v(vctrl)={vdd/2} v(xtop.xlf.mid)={vdd/2}
$(ring_start xtop.xpath.xring)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 25p 2u 0 25p
wrdata loop.txt v(ref_clk) v(div_clk) v(clk_out) v(vctrl) i(vdda) i(vcore)
.endc
.end
DECK
spice loop.sp loop.log

# figures, from the measurement code
wave=$run/loop.txt
"$meas" lock "$wave" "v(ref_clk)" "v(div_clk)" "$half" 20
"$meas" spur "$wave" "v(clk_out)" "$half_core" "$fref" 1e-6 2e-6
idda=$("$meas" mean "$wave" "i(vdda)" 1e-6 2e-6 | awk '$1 == "mean" { print $3 }')
icore=$("$meas" mean "$wave" "i(vcore)" 1e-6 2e-6 | awk '$1 == "mean" { print $3 }')
[ -n "$idda" ] && [ -n "$icore" ] || { echo "loop: no supply current" >&2; exit 1; }
awk -v a="$idda" -v c="$icore" -v vd="$vdd" -v vc="$SIGNOFF_VCORE" \
    'BEGIN { printf "power_mw = %.4f\n", -1000 * (a * vd + c * vc) }'
echo "band = $band"
