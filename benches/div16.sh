#!/usr/bin/env bash
# the two circuits run as separate decks, so that the long count carries no idle copy of the
# power circuit in its matrix
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
run=$SIGNOFF_DIR
fail() { echo "div16: $*" >&2; exit 1; }

spice() {
    local deck=$1 log=$2
    (cd "$run" && ngspice -b "$deck" > "$log" 2>&1) || fail "ngspice failed on $deck, see $run/$log"
    if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector' "$run/$log"; then
        fail "$deck reported an error, see $run/$log"
    fi
}

# ring in band 0 at vdda/6, the top of the ring bench's control window
cat > "$run/count.sp" <<DECK
* div16 driven by the drawn ring in band 0 at vdda/6
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

vdda vdda 0 {vdd}
vcore vcore 0 {vcore}
ven en 0 {vdd}
vctl vctrl 0 {vdd/6}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
xbias en vbp vdda 0 bias
xring vctrl b0 b1 b2 b3 b4 b5 vbp ck vcore 0 ring
cw_vbp vbp 0 5f
cw_ck ck 0 8f

* div loads a copy of xor_pd's fb inverter, with the detector's own gates behind it as a
* lumped 5 fF; div4 loads the logic's wire estimate
xdiv ck div div4 vdda 0 div16
xlp div_b div vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln div_b div 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_div_b div_b 0 5f
cw_div div 0 4f
cw_div4 div4 0 6f

* the ring's only dc point is unstable, so start it off balance
.ic v(xring.n1)=0 v(xring.n2)={vcore} v(xring.n3)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu gmin=1e-10 rshunt=1e12

let vd = @vdda[dc]
let vc = @vcore[dc]
let half_core = vc/2
let half = vd/2

* period estimate from a short start
tran 20p 20n
let tcycle = 0
meas tran tcycle trig v(ck) val=\$&half_core td=6n rise=1 targ v(ck) val=\$&half_core td=6n rise=9
set cycle = \$&tcycle
setplot const
destroy all
if \$cycle <= 0
  echo "count: no period estimate"
  quit 1
end
let period = \$cycle/8

* 64 periods of div from its second rising edge after 5 ns, with two periods of room.
* 25 steps a ring cycle, which read band 0 at ff 0.03% under the ring bench's 50
let tstep = period/25
let tstop = 8e-9 + 68*16*period
save v(ck) v(div) v(div4)
tran \$&tstep \$&tstop
wrdata count.txt v(ck) v(div) v(div4)
echo "\$&half_core \$&half 5e-9" > count_levels.txt
quit
.endc
.end
DECK

# the ring's tap buffer sizes on vcore from an ideal 800 MHz pulse, div on the drawn detector
cat > "$run/power.sp" <<DECK
* div16 power at 800 MHz through a copy of the ring's tap buffer
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

vdda vdda 0 {vdd}
vcore vcore 0 {vcore}
vtap tap_in 0 pulse(0 {vcore} 0.3n 60p 60p 565p 1.25n)
xtp1 tap tap_in vcore vcore sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn1 tap tap_in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtp2 ck tap vcore vcore sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn2 ck tap 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ck ck 0 8f

* the divider on its own supply, div on the drawn detector (ref and hold low) as in the loop
vdiv vdiv 0 {vdd}
xdiv ck div div4 vdiv 0 div16
xpd 0 div 0 pd_out vdda 0 xor_pd
cw_div div 0 4f
cw_div4 div4 0 6f
cw_pd pd_out 0 3f

.control
set num_threads=1
option method=trap
option klu gmin=1e-10 rshunt=1e12
let vd = @vdda[dc]
let half = vd/2

* two whole periods of div after 30 ns
tran 10p 70n
let current = 0
let div_period = 0
meas tran current avg i(vdiv) from=30n to=70n
meas tran div_period trig v(div) val=\$&half td=30n rise=1 targ v(div) val=\$&half td=30n rise=2
if current < 0 & div_period > 0
  let power_uw = -1e6*current*vd
  let div_mhz = 1e-6/div_period
  echo "power_uw = \$&power_uw"
  echo "power_div_mhz = \$&div_mhz"
else
  echo "power: a measure failed"
  quit 1
end
quit
.endc
.end
DECK

spice count.sp count.log
spice power.sp power.log
[ -s "$run/count.txt" ] && [ -s "$run/count_levels.txt" ] || fail "the count run wrote no record"
read -r ck_level div_level settle < "$run/count_levels.txt"

# rising edges of ck, div and div4 after the settling time, interpolated
awk -v lc="$ck_level" -v ld="$div_level" -v t0="$settle" '
NR == 1 { next }
NR > 2 && $1 > t0 {
    if (pc < lc && $2 >= lc) print "ck", pt + (lc - pc) / ($2 - pc) * ($1 - pt)
    if (pd < ld && $3 >= ld) print "div", pt + (ld - pd) / ($3 - pd) * ($1 - pt)
    if (p4 < ld && $4 >= ld) print "div4", pt + (ld - p4) / ($4 - p4) * ($1 - pt)
}
{ pt = $1; pc = $2; pd = $3; p4 = $4 }
' "$run/count.txt" > "$run/edges.txt"

# edges in 64 periods of div from its second rising edge, or over the whole record when div
# never makes that many
awk -v periods=64 '
{ times[$1, ++count[$1]] = $2 }
END {
    if (count["ck"] < 2) { print "div16: ck never ran" > "/dev/stderr"; exit 1 }
    if (count["div"] >= periods + 2) {
        from = times["div", 2]; to = times["div", periods + 2]; n = periods
    } else {
        from = 0; to = 1; n = count["div"] + 0
    }
    nck = 0; n4 = 0
    for (k = 1; k <= count["ck"]; k++) if (times["ck", k] > from && times["ck", k] <= to) nck++
    for (k = 1; k <= count["div4"]; k++) if (times["div4", k] > from && times["div4", k] <= to) n4++
    miss = (nck > 16 * n ? nck - 16 * n : 16 * n - nck) + (nck > 4 * n4 ? nck - 4 * n4 : 4 * n4 - nck)
    print "miscounts = " miss
    print "count_ck_edges = " nck
    printf "ring_mhz = %.6g\n", (count["ck"] - 1) / (times["ck", count["ck"]] - times["ck", 1]) / 1e6
}
' "$run/edges.txt"
grep -E '^(power_uw|power_div_mhz) = ' "$run/power.log" || fail "no power figure in power.log"
