# deck writers and helpers shared by the model and loop benches; the caller sets
# root, run, vdd, vcore, half and half_core and defines fail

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

# value of NAME from a file of 'name = value' lines, checked as a finite number
lookup() {
    local value
    value=$(awk -v key="$1" '$1 == key && $2 == "=" { print $3; n++ } END { exit n != 1 }' "$2") \
        || fail "$1 missing or repeated in $2"
    [[ "$value" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "$1 is not a number: '$value'"
    echo "$value"
}

header() {
    cat <<DECK
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/spice/elkdroopclock.spice"
DECK
}

bank_sources() {
    for k in 0 1 2 3 4 5; do
        echo "vb$k b$k 0 {$(( ($1 >> k) & 1 ))*vdd}"
    done
}

# ring bands FIRST to LAST at the seven vctrl points, then for every eighth band
# from FIRST and for LAST one window at vdda/2 and 90 mV less vcore. a band runs
# 4 periods and SETTLE seconds to start, then 3 periods a point: most of a period
# to settle and a window of at least two rising edges. writes NAME.sp,
# NAME_BAND.txt, NAME_windows.txt and NAME_vcore.txt; with PART, NAMEPART.sp,
# NAMEPART_windows.txt and NAMEPART_vcore.txt, so that parts run side by side.
# with EXTRA, that many seconds more at each point let the bias settle to the
# point's current.
sweep_deck() {
    local name=$1 first=$2 last=$3 settle=$4 part=${5:-} extra=${6:-0}
    local deck=$name$part
    cat > "$run/$deck.sp" <<DECK
* ring bands at seven control points, with the bias and div16
$(header)
vdda vdda 0 {vdd}
vcore vcore 0 pwl(0 {vcore} 1 {vcore})
ven en_s 0 {vdd}
ren en_s en 1k
vctl vctrl_s 0 pwl(0 {vdd/2} 1 {vdd/2})
rctl vctrl_s vctrl 1k
$(for k in 0 1 2 3 4 5; do
    echo "vb$k b${k}_s 0 {$(( ($first >> k) & 1 ))*vdd}"
    echo "rb$k b${k}_s b$k 1k"
done)
.include "$root/benches/ring_path.spice"
xpath vctrl b0 b1 b2 b3 b4 b5 en ck vdda vcore 0 ring_path
xdiv ck div div4 vdda 0 div16
.ic v(xpath.xring.n1)=0 v(xpath.xring.n2)={vcore} v(xpath.xring.n3)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu gmin=1e-10 rshunt=1e12

* vectors made before the first run stay visible after every later run
let vd = $vdd
let vc = $vcore
let vlow = vc - 0.09
let q0 = vd*4/24
let q1 = vd*6/24
let q2 = vd*9/24
let q3 = vd*12/24
let q4 = vd*15/24
let q5 = vd*18/24
let q6 = vd*20/24

* first period estimate, at the bottom of the window; 40 ns holds eight
* periods after 5 ns down to 280 MHz, below the slowest band at ss
alter @vctl[pwl] = [ 0 \$&q0 1 \$&q0 ]
tran 20p 40n
let tcycle = 0
meas tran tcycle trig v(ck) val=$half_core td=5n rise=2 targ v(ck) val=$half_core td=5n rise=8
set cycle = \$&tcycle
setplot const
destroy all
let period = \$cycle/6
echo "* band vctrl from to" > ${deck}_windows.txt
echo "* band vcore from to" > ${deck}_vcore.txt

let band = $first
while band <= $last
  let b0 = vd*(band - 2*floor(band/2))
  let b1 = vd*(floor(band/2) - 2*floor(band/4))
  let b2 = vd*(floor(band/4) - 2*floor(band/8))
  let b3 = vd*(floor(band/8) - 2*floor(band/16))
  let b4 = vd*(floor(band/16) - 2*floor(band/32))
  let b5 = vd*floor(band/32)
  alter vb0 dc = b0
  alter vb1 dc = b1
  alter vb2 dc = b2
  alter vb3 dc = b3
  alter vb4 dc = b4
  alter vb5 dc = b5

  let tp = period*1.04
  let start = 4*tp + $settle
  let hold = 3*tp + $extra
  let edge = 20e-12
  let s1 = start + hold
  let s2 = start + 2*hold
  let s3 = start + 3*hold
  let s4 = start + 4*hold
  let s5 = start + 5*hold
  let s6 = start + 6*hold
  let e1 = s1 + edge
  let e2 = s2 + edge
  let e3 = s3 + edge
  let e4 = s4 + edge
  let e5 = s5 + edge
  let e6 = s6 + edge
  let stop = start + 7*hold

  let supply = 0
  if (band - $first) - 8*floor((band - $first)/8) = 0
    let supply = 1
  end
  if band = $last
    let supply = 1
  end
  if supply = 1
    let s7 = stop
    let e7 = s7 + edge
    let stop = stop + hold + tp
    alter @vctl[pwl] = [ 0 \$&q0 \$&s1 \$&q0 \$&e1 \$&q1 \$&s2 \$&q1 \$&e2 \$&q2 \$&s3 \$&q2 \$&e3 \$&q3 \$&s4 \$&q3 \$&e4 \$&q4 \$&s5 \$&q4 \$&e5 \$&q5 \$&s6 \$&q5 \$&e6 \$&q6 \$&s7 \$&q6 \$&e7 \$&q3 ]
    alter @vcore[pwl] = [ 0 \$&vc \$&s7 \$&vc \$&e7 \$&vlow ]
  else
    alter @vctl[pwl] = [ 0 \$&q0 \$&s1 \$&q0 \$&e1 \$&q1 \$&s2 \$&q1 \$&e2 \$&q2 \$&s3 \$&q2 \$&e3 \$&q3 \$&s4 \$&q3 \$&e4 \$&q4 \$&s5 \$&q4 \$&e5 \$&q5 \$&s6 \$&q5 \$&e6 \$&q6 ]
    alter @vcore[pwl] = [ 0 \$&vc 1 \$&vc ]
  end
  let tstep = tp/50
  tran \$&tstep \$&stop

  set file = ${name}_{\$&band}.txt
  wrdata \$file v(ck) v(div) v(div4)
$(for k in 0 1 2 3 4 5 6; do
    echo "  let from = start + $k*hold + 0.8*tp + $extra"
    echo "  let to = start + $((k + 1))*hold"
    echo "  echo \"\$&band \$&q$k \$&from \$&to\" >> ${deck}_windows.txt"
done)
  if supply = 1
    let to = stop
    let from = stop - hold
    echo "\$&band \$&q3 \$&vlow \$&from \$&to" >> ${deck}_vcore.txt
  end

  * the slowest point sizes the next band
  let tcycle = 0
  meas tran tcycle trig v(ck) val=$half_core td=\$&s6 rise=1 targ v(ck) val=$half_core td=\$&s6 rise=2
  set cycle = \$&tcycle
  setplot const
  destroy all
  let period = \$cycle
  let band = band + 1
end
quit
.endc
.end
DECK
}

# ring bands FIRST to LAST, one transient a band, with vctrl stepped from a stiff source
# through the given fractions of vdda, rising. each point waits SETTLE seconds for the
# header's bias and is then read over 17 periods, sized from the same point of the band
# before, so that its window holds at least 16 whole periods. with SUPPLY set to 1, every
# eighth band from FIRST and LAST end with one more point at vdda/2 and 90 mV less vcore.
# writes NAMEPART.sp, NAME_BAND.txt, NAMEPART_windows.txt (band vctrl from to) and
# NAMEPART_vcore.txt (band vctrl vcore from to).
settled_sweep_deck() {
    local name=$1 first=$2 last=$3 part=$4 settle=$5 supply=$6
    shift 6
    local fractions=("$@")
    local n=${#fractions[@]} deck=$name$part k
    cat > "$run/$deck.sp" <<DECK
* ring bands at settled control points, with the bias and div16
$(header)
vdda vdda 0 {vdd}
vcore vcore 0 pwl(0 {vcore} 1 {vcore})
ven en_s 0 {vdd}
ren en_s en 1k
vctl vctrl 0 pwl(0 {vdd/2} 1 {vdd/2})
$(for k in 0 1 2 3 4 5; do
    echo "vb$k b${k}_s 0 {$(( ($first >> k) & 1 ))*vdd}"
    echo "rb$k b${k}_s b$k 1k"
done)
.include "$root/benches/ring_path.spice"
xpath vctrl b0 b1 b2 b3 b4 b5 en ck vdda vcore 0 ring_path
xdiv ck div div4 vdda 0 div16
.ic v(xpath.xring.n1)=0 v(xpath.xring.n2)={vcore} v(xpath.xring.n3)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu gmin=1e-10 rshunt=1e12

* vectors made before the first run stay visible after every later run
let vd = $vdd
let vc = $vcore
let vlow = vc - 0.09
let vmid = vd/2
let settle = $settle
let edge = 20e-12
$(for k in "${!fractions[@]}"; do echo "let q$k = vd*${fractions[$k]}"; done)

* first period estimate, at the lowest point of the first band, where the ring runs
* fastest; 40 ns holds eight periods after 5 ns down to 280 MHz
alter @vctl[pwl] = [ 0 \$&q0 1 \$&q0 ]
tran 20p 40n
let tcycle = 0
meas tran tcycle trig v(ck) val=$half_core td=5n rise=2 targ v(ck) val=$half_core td=5n rise=8
set cycle = \$&tcycle
setplot const
destroy all

* the first band's higher points run slower by up to its fine range
$(for k in "${!fractions[@]}"; do echo "let p$k = \$cycle/6*1.15"; done)
echo "* band vctrl from to" > ${deck}_windows.txt
echo "* band vctrl vcore from to" > ${deck}_vcore.txt

let band = $first
while band <= $last
  let b0 = vd*(band - 2*floor(band/2))
  let b1 = vd*(floor(band/2) - 2*floor(band/4))
  let b2 = vd*(floor(band/4) - 2*floor(band/8))
  let b3 = vd*(floor(band/8) - 2*floor(band/16))
  let b4 = vd*(floor(band/16) - 2*floor(band/32))
  let b5 = vd*floor(band/32)
  alter vb0 dc = b0
  alter vb1 dc = b1
  alter vb2 dc = b2
  alter vb3 dc = b3
  alter vb4 dc = b4
  alter vb5 dc = b5

  * the first point also lets the ring start from its initial state
  let f0 = settle + 4*p0
  let w0 = f0 + 17*p0
$(for ((k = 1; k < n; k++)); do
    echo "  let s$k = w$((k - 1))"
    echo "  let e$k = s$k + edge"
    echo "  let f$k = e$k + settle"
    echo "  let w$k = f$k + 17*p$k"
done)
  let stop = w$((n - 1))
  let pmin = p0
  let pmax = p0
$(for ((k = 1; k < n; k++)); do
    echo "  if p$k < pmin"
    echo "    let pmin = p$k"
    echo "  end"
    echo "  if p$k > pmax"
    echo "    let pmax = p$k"
    echo "  end"
done)

  let supply = 0
  if $supply = 1
    if (band - $first) - 8*floor((band - $first)/8) = 0
      let supply = 1
    end
    if band = $last
      let supply = 1
    end
  end
  if supply = 1
    * 90 mV less vcore slows the ring by up to about a tenth
    let sv = stop
    let ev = sv + edge
    let fv = ev + settle
    let wv = fv + 17*pmax*1.15
    let stop = wv
    alter @vctl[pwl] = [ 0 \$&q0$(for ((k = 1; k < n; k++)); do printf ' $&s%d $&q%d $&e%d $&q%d' $k $((k - 1)) $k $k; done) \$&sv \$&q$((n - 1)) \$&ev \$&vmid ]
    alter @vcore[pwl] = [ 0 \$&vc \$&sv \$&vc \$&ev \$&vlow ]
  else
    alter @vctl[pwl] = [ 0 \$&q0$(for ((k = 1; k < n; k++)); do printf ' $&s%d $&q%d $&e%d $&q%d' $k $((k - 1)) $k $k; done) ]
    alter @vcore[pwl] = [ 0 \$&vc 1 \$&vc ]
  end
  let tstep = pmin/50
  tran \$&tstep \$&stop

  set file = ${name}_{\$&band}.txt
  wrdata \$file v(ck) v(div) v(div4)
$(for ((k = 0; k < n; k++)); do
    echo "  echo \"\$&band \$&q$k \$&f$k \$&w$k\" >> ${deck}_windows.txt"
done)
  if supply = 1
    echo "\$&band \$&vmid \$&vlow \$&fv \$&wv" >> ${deck}_vcore.txt
  end

  * each point sizes the same point of the next band, which runs up to a few percent slower
$(for ((k = 0; k < n; k++)); do
    echo "  let m$k = 0"
    echo "  meas tran m$k trig v(ck) val=$half_core td=\$&f$k rise=1 targ v(ck) val=$half_core td=\$&f$k rise=17"
    echo "  set measured$k = \$&m$k"
done)
  setplot const
  destroy all
$(for ((k = 0; k < n; k++)); do echo "  let p$k = \$measured$k/16*1.05"; done)
  let band = band + 1
end
quit
.endc
.end
DECK
}

# detector levels and output resistance, loaded by the filter
detector_deck() {
    cat > "$run/detector.sp" <<DECK
* detector levels and output resistance into the filter
$(header)
vdda vdda 0 {vdd}
vref ref 0 {vdd}
vfb fb 0 0
vhold hold 0 0
xpd ref fb hold out vdda 0 xor_pd
xlf out vctrl 0 lpf
iload out 0 0
.control
set num_threads=1

* vectors made before the first run stay visible after every later run
let high0 = 0
let high1 = 0
let low0 = 0
let low1 = 0
op
let high0 = v(out)
alter iload dc = 50u
op
let high1 = v(out)
alter iload dc = 0
alter vref dc = 0
op
let low0 = v(out)
alter iload dc = -50u
op
let low1 = v(out)
let rpd = (high0 - high1 + low1 - low0)/100u
echo "pd_high_v = \$&high0" > detector.txt
echo "pd_low_v = \$&low0" >> detector.txt
echo "rpd_ohm = \$&rpd" >> detector.txt
quit
.endc
.end
DECK
}

# filter transfer and input impedance, loaded by vwin and by the ring stopped at BAND
filter_deck() {
    cat > "$run/filter.sp" <<DECK
* filter transfer with its loads
$(header)
vdda vdda 0 {vdd}
vcore vcore 0 {vcore}
ven_ring en_ring 0 0
ven en 0 {vdd}
vs0 s0 0 0
vs1 s1 0 0
$(bank_sources "$1")
vin in 0 dc {vdd/2} ac 1
xlf in vctrl 0 lpf
xpath vctrl b0 b1 b2 b3 b4 b5 en_ring s0 s1 ck clk_out vdda vcore 0 clock_path
xdiv ck div div4 vdda 0 div16
xwin vctrl en lo hi vdda 0 vwin
cload clk_out 0 100f
cw_vctrl vctrl 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu gmin=1e-10 rshunt=1e12
ac dec 20 100k 300meg
let hre = real(v(vctrl)/v(in))
let him = imag(v(vctrl)/v(in))
let zre = real(-v(in)/i(vin))
let zim = imag(-v(in)/i(vin))
wrdata filter_ac.txt hre him zre zim
quit
.endc
.end
DECK
}

# window comparator thresholds against a slow ramp up and down
window_deck() {
    cat > "$run/window.sp" <<DECK
* window comparator thresholds
$(header)
vdda vdda 0 {vdd}
ven en 0 {vdd}
vctl vctrl_s 0 pwl(0 {vdd/6} 200n {vdd/6} 4200n {5*vdd/6} 4400n {5*vdd/6} 8400n {vdd/6})
rctl vctrl_s vctrl 1k
xwin vctrl en lo hi vdda 0 vwin
cload_lo lo 0 7f
cload_hi hi 0 7f
.control
set num_threads=1
tran 0.5n 8400n 0 0.5n
let half = $half
meas tran lo_off find v(vctrl) when v(lo)=half fall=1
meas tran hi_on find v(vctrl) when v(hi)=half rise=1
meas tran hi_off find v(vctrl) when v(hi)=half fall=1
meas tran lo_on find v(vctrl) when v(lo)=half rise=1 td=4400n
echo "lo_on_v = \$&lo_on" > window.txt
echo "lo_off_v = \$&lo_off" >> window.txt
echo "hi_on_v = \$&hi_on" >> window.txt
echo "hi_off_v = \$&hi_off" >> window.txt
quit
.endc
.end
DECK
}

# the ring alone at BAND with vctrl held at vdda/2, driving div16, whose stage outputs are
# written for the divider delay. 60 ns let the bias and the divider settle, and the window
# from 60 to 180 ns holds four div periods down to a 530 MHz ring. writes delay.sp and
# delay_window.txt (from to)
delay_deck() {
    local band=$1 from=60e-9 to=180e-9
    cat > "$run/delay.sp" <<DECK
* divider delay from the ring tap through every div16 stage
$(header)
vdda vdda 0 {vdd}
vcore vcore 0 {vcore}
ven en 0 {vdd}
vctl vctrl 0 {vdd/2}
$(bank_sources "$band")
.include "$root/benches/ring_path.spice"
xpath vctrl b0 b1 b2 b3 b4 b5 en ck vdda vcore 0 ring_path
xdiv ck div div4 vdda 0 div16
.ic v(xpath.xring.n1)=0 v(xpath.xring.n2)={vcore} v(xpath.xring.n3)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu gmin=1e-10 rshunt=1e12
* a 25 ps step read the delay 7 ps long at tt, 10 ps reads within 1 ps of 5 ps
tran 10p $to
wrdata delay_wave.txt v(ck) v(xdiv.q1) v(xdiv.q2) v(xdiv.q3) v(xdiv.q4) v(div) v(div4)
quit
.endc
.end
DECK
    echo "$from $to" > "$run/delay_window.txt"
}

# every figure of a parameter file but the band table, with the filter load and the
# divider delay taken at BAND; writes blocks.txt
block_figures() {
    local band=$1 model=$root/build/bin/elkmodel from to name
    delay_deck "$band"
    spice delay.sp delay.log
    read -r from to < "$run/delay_window.txt"
    "$model" divider-delay "$run/delay_wave.txt" xdiv "$half_core" "$half" "$from" "$to" > "$run/delay.txt" \
        || fail "divider delay"
    detector_deck
    spice detector.sp detector.log
    filter_deck "$band"
    spice filter.sp filter.log
    "$model" fit-lpf "$run/filter_ac.txt" > "$run/filter.txt" || fail "filter fit"
    window_deck
    spice window.sp window.log
    {
        echo "vdda_v = $vdd"
        echo "vcore_v = $vcore"
        for name in pd_high_v pd_low_v rpd_ohm; do echo "$name = $(lookup $name "$run/detector.txt")"; done
        for name in r1_ohm c1_f r2_ohm c2_f; do echo "$name = $(lookup $name "$run/filter.txt")"; done
        for name in div_delay_s div4_delay_s; do echo "$name = $(lookup $name "$run/delay.txt")"; done
        for name in lo_on_v lo_off_v hi_on_v hi_off_v; do echo "$name = $(lookup $name "$run/window.txt")"; done
    } > "$run/blocks.txt"
}
