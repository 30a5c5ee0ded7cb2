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

# a transient's control block up to its first command
control_start() {
    cat <<DECK
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu gmin=1e-10 rshunt=1e12
DECK
}

header() {
    cat <<DECK
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/benches/top_wires.spice"
DECK
}

bank_sources() {
    for k in 0 1 2 3 4 5; do
        echo "vb$k b$k 0 {$(( ($1 >> k) & 1 ))*vdd}"
    done
}

# ring bands FIRST to LAST, one transient a band, with vctrl stepped from a stiff source through
# the given control voltages, rising, at vcore LOW. with HIGH a second level, MODE "every" reads
# the same points again falling at HIGH, and MODE "middle" reads every eighth band from FIRST and
# LAST once more at HIGH and vdda/2 (MODE "one" keeps to LOW). a band starts with SETTLE seconds
# and four periods, each later point waits POINT_SETTLE (4 ns unless set) after its vctrl step
# and 40 ns after a vcore step, and is read over at least 8 whole periods sized from the same
# point of the band before. the tap drives div16's input buffer
# alone, which times the ring as the whole divider does. writes NAMEPART.sp, NAME_BAND.txt and
# NAMEPART_windows.txt (band vctrl vcore from to).
settled_sweep_deck() {
    local name=$1 first=$2 last=$3 part=$4 settle=$5 low=$6 high=$7 mode=$8
    shift 8
    local volts=("$@") deck=$name$part
    local n=${#volts[@]} k
    [[ "$mode" =~ ^(one|every|middle)$ ]] || fail "sweep mode '$mode'"

    # points of a band: index, vctrl, vcore; the middle point is the last one in middle mode
    local point_v=() point_c=()
    for ((k = 0; k < n; k++)); do point_v+=("${volts[$k]}"); point_c+=("$low"); done
    if [ "$mode" = every ]; then
        for ((k = n - 1; k >= 0; k--)); do point_v+=("${volts[$k]}"); point_c+=("$high"); done
    elif [ "$mode" = middle ]; then
        point_v+=("$(awk -v v="$vdd" 'BEGIN { printf "%.6f", v / 2 }')"); point_c+=("$high")
    fi
    local m=${#point_v[@]} always=${#point_v[@]}
    [ "$mode" = middle ] && always=$((m - 1))

    cat > "$run/$deck.sp" <<DECK
* ring bands at settled control points and two vcore levels
$(header)
* div16_input as the tap's load. ngspice keeps the first definition of a subcircuit, so the
* netlist's div16 stands and this file adds only its input buffer
.include "$root/spice/div16.spice"
vdda vdda 0 {vdd}
vcore vcore 0 pwl(0 $low 1 $low)
ven en_s 0 {vdd}
ren en_s en 1k
vctl vctrl 0 pwl(0 ${volts[0]} 1 ${volts[0]})
$(for k in 0 1 2 3 4 5; do
    echo "vb$k b${k}_s 0 {$(( (first >> k) & 1 ))*vdd}"
    echo "rb$k b${k}_s b$k 1k"
done)
xpath vctrl b0 b1 b2 b3 b4 b5 en ck vdda vcore 0 ring_path
xdivin ck ckd vdda 0 div16_input
cdiv_ckd ckd 0 7f
.ic v(xpath.xring.n1)=0 v(xpath.xring.n2)=$low v(xpath.xring.n3)=0

$(control_start)

* vectors made before the first run stay visible after every later run
let settle = $settle
let point_settle = ${POINT_SETTLE:-4e-9}
let rail_settle = 40e-9
let edge = 20e-12
let rail_edge = 1e-9
$(for ((k = 0; k < m; k++)); do echo "let v$k = ${point_v[$k]}"; echo "let c$k = ${point_c[$k]}"; done)

* first period estimate, at the lowest point of the first band, where the ring runs
* fastest; 40 ns holds eight periods after 5 ns down to 280 MHz
alter @vctl[pwl] = [ 0 \$&v0 1 \$&v0 ]
tran 20p 40n
let tcycle = 0
meas tran tcycle trig v(ck) val=$(awk -v c="$low" 'BEGIN { print c / 2 }') td=5n rise=2 targ v(ck) val=$(awk -v c="$low" 'BEGIN { print c / 2 }') td=5n rise=8
set cycle = \$&tcycle
setplot const
destroy all

* the first band's higher points run slower by up to its fine range
$(for ((k = 0; k < m; k++)); do echo "let p$k = \$cycle/6*1.15"; done)
echo "* band vctrl vcore from to" > ${deck}_windows.txt

let band = $first
while band <= $last
  let b0 = $vdd*(band - 2*floor(band/2))
  let b1 = $vdd*(floor(band/2) - 2*floor(band/4))
  let b2 = $vdd*(floor(band/4) - 2*floor(band/8))
  let b3 = $vdd*(floor(band/8) - 2*floor(band/16))
  let b4 = $vdd*(floor(band/16) - 2*floor(band/32))
  let b5 = $vdd*floor(band/32)
  alter vb0 dc = b0
  alter vb1 dc = b1
  alter vb2 dc = b2
  alter vb3 dc = b3
  alter vb4 dc = b4
  alter vb5 dc = b5

  let count = $always
  if $([ "$mode" = middle ] && echo 1 || echo 0) = 1
    if (band - $first) - 8*floor((band - $first)/8) = 0
      let count = $m
    end
    if band = $last
      let count = $m
    end
  end

$(if [ "$mode" = middle ]; then
    echo "  * the point at the higher vcore runs faster than the slowest point below it"
    echo "  let p$((m - 1)) = p0"
    for ((k = 1; k < always; k++)); do
        echo "  if p$k > p$((m - 1))"
        echo "    let p$((m - 1)) = p$k"
        echo "  end"
    done
fi)

  * the first point also lets the ring start from its initial state
  let f0 = settle + 4*p0
  let w0 = f0 + 9*p0
$(for ((k = 1; k < m; k++)); do
    if [ "${point_c[$k]}" != "${point_c[$((k - 1))]}" ]; then
        echo "  let s$k = w$((k - 1))"
        echo "  let e$k = s$k + rail_edge"
        echo "  let f$k = e$k + rail_settle"
    else
        echo "  let s$k = w$((k - 1))"
        echo "  let e$k = s$k + edge"
        echo "  let f$k = e$k + point_settle"
    fi
    echo "  let w$k = f$k + 9*p$k"
done)
  let stop = w$((always - 1))
  let pmin = p0
$(for ((k = 1; k < always; k++)); do
    echo "  if p$k < pmin"
    echo "    let pmin = p$k"
    echo "  end"
done)
  if count = $m
    let stop = w$((m - 1))
$(for ((k = always; k < m; k++)); do
    echo "    if p$k < pmin"
    echo "      let pmin = p$k"
    echo "    end"
done)
  end
  alter @vctl[pwl] = [ 0 \$&v0$(for ((k = 1; k < m; k++)); do printf ' $&s%d $&v%d $&e%d $&v%d' $k $((k - 1)) $k $k; done) ]
  alter @vcore[pwl] = [ 0 \$&c0$(for ((k = 1; k < m; k++)); do printf ' $&s%d $&c%d $&e%d $&c%d' $k $((k - 1)) $k $k; done) ]
  let tstep = pmin/50
  tran \$&tstep \$&stop

  set file = ${name}_{\$&band}.txt
  wrdata \$file v(ck)
$(for ((k = 0; k < m; k++)); do
    [ "$k" -ge "$always" ] && echo "  if count = $m"
    echo "  echo \"\$&band \$&v$k \$&c$k \$&f$k \$&w$k\" >> ${deck}_windows.txt"
    echo "  let m$k = 0"
    echo "  meas tran m$k trig v(ck) val=$(awk -v c="${point_c[$k]}" 'BEGIN { print c / 2 }') td=\$&f$k rise=1 targ v(ck) val=$(awk -v c="${point_c[$k]}" 'BEGIN { print c / 2 }') td=\$&f$k rise=9"
    echo "  set measured$k = \$&m$k"
    [ "$k" -ge "$always" ] && echo "  end"
done)
  setplot const
  destroy all

  * each point sizes the same point of the next band, which runs up to a few percent slower
$(for ((k = 0; k < m; k++)); do
    [ "$k" -ge "$always" ] && echo "  if count = $m"
    echo "  let p$k = \$measured$k/8*1.05"
    [ "$k" -ge "$always" ] && echo "  end"
done)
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
# written for the divider delay. 20 ns let the bias and the divider settle, and the window
# from 20 to 110 ns holds four div periods down to a 711 MHz ring, below the band nearest
# 800 MHz at vdda/2 that is timed here. writes delay.sp and delay_window.txt (from to)
delay_deck() {
    local band=$1 from=20e-9 to=110e-9
    cat > "$run/delay.sp" <<DECK
* divider delay from the ring tap through every div16 stage
$(header)
vdda vdda 0 {vdd}
vcore vcore 0 {vcore}
ven en 0 {vdd}
vctl vctrl 0 {vdd/2}
$(bank_sources "$band")
xpath vctrl b0 b1 b2 b3 b4 b5 en ck vdda vcore 0 ring_path
xdiv ck div div4 vdda 0 div16
.ic v(xpath.xring.n1)=0 v(xpath.xring.n2)={vcore} v(xpath.xring.n3)=0

$(control_start)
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
# divider delay taken at BAND (the delay at DELAY_BAND when given) and the window thresholds
# that the caller measured first (window.txt); writes blocks.txt
block_figures() {
    local band=$1 delay_band=${2:-$1} from to name
    delay_deck "$delay_band"
    spice delay.sp delay.log
    read -r from to < "$run/delay_window.txt"
    "$model" divider-delay "$run/delay_wave.txt" xdiv "$half_core" "$half" "$from" "$to" > "$run/delay.txt" \
        || fail "divider delay"
    detector_deck
    spice detector.sp detector.log
    filter_deck "$band"
    spice filter.sp filter.log
    "$model" fit-lpf "$run/filter_ac.txt" > "$run/filter.txt" || fail "filter fit"
    {
        echo "vdda_v = $vdd"
        echo "vcore_v = $vcore"
        for name in pd_high_v pd_low_v rpd_ohm; do echo "$name = $(lookup $name "$run/detector.txt")"; done
        for name in r1_ohm c1_f r2_ohm c2_f; do echo "$name = $(lookup $name "$run/filter.txt")"; done
        for name in div_delay_s div4_delay_s; do echo "$name = $(lookup $name "$run/delay.txt")"; done
        for name in lo_on_v lo_off_v hi_on_v hi_off_v; do echo "$name = $(lookup $name "$run/window.txt")"; done
    } > "$run/blocks.txt"
}
