outdiv select: runts at out over every change among divide by 1, 2 and 4 at eight phases of an 896 MHz ck, from start-up and when en falls

.param fck=896e6
.param tck={1/fck}
.param edge=100p
.param start=1n
.param stop={start + 644*tck}

* the start-up runs move the select changes past their end, start ck later, force the enable
* flops and drop en
.param later=0
.param rise_en=0.4n
.param fall_en=1
.param on1=0
.param on2=0
.param on4=0
.param first={start + 16*tck + later}

* change n (0 to 47) starts tc(n) after time zero. it lies 13 whole ck periods after change n - 1,
* plus k/8 of a period in round k = floor(n/6), so that each round holds the six ordered changes
* 1 to 2, 2 to 4, 4 to 1, 1 to 4, 4 to 2 and 2 to 1 at k/8 of a period after a rise of the source,
* and the counter phase moves by one ck period from change to change
.func tc(n) {first + 13*n*tck + floor(n/6)*tck/8}

vdda vdda 0 {vdd}
vcore vcore 0 {vcore}

* en rises before ck starts, as when the loop is turned on
ven en 0 pwl(0 0 {rise_en} 0 {rise_en+edge} {vdd} {fall_en} {vdd} {fall_en+edge} 0)

* power-up state of the enable flops
.ic v(xdiv.enable1_master)={on1*vdd} v(xdiv.enable1_slave)={vdd-on1*vdd} v(xdiv.enable1)={on1*vdd}
.ic v(xdiv.enable2_master)={on2*vdd} v(xdiv.enable2_slave)={vdd-on2*vdd} v(xdiv.enable2)={on2*vdd}
.ic v(xdiv.enable4_master)={on4*vdd} v(xdiv.enable4_slave)={vdd-on4*vdd} v(xdiv.enable4)={on4*vdd}

* times for the control block
vperiod period 0 {tck}
vfrom count_from 0 {start + 12*tck}
vto count_to 0 {stop - tck}

* ring tap buffer with its own sizes, from an ideal ring node
vclock n3 0 pulse(0 {vcore} {start} {edge} {edge} {tck/2-edge} {tck})
xtp1 tap n3 vcore vcore sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn1 tap n3 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtp2 ck tap vcore vcore sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn2 ck tap 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* select registers, s0 high for divide by 2 and s1 high for divide by 4. in the changes between
* 2 and 4 both bits move together
vs0 s0_source 0 pwl(0 0
+ {tc(0)} 0 {tc(0)+edge} {vdd}  {tc(1)} {vdd} {tc(1)+edge} 0  {tc(4)} 0 {tc(4)+edge} {vdd}  {tc(5)} {vdd} {tc(5)+edge} 0
+ {tc(6)} 0 {tc(6)+edge} {vdd}  {tc(7)} {vdd} {tc(7)+edge} 0  {tc(10)} 0 {tc(10)+edge} {vdd}  {tc(11)} {vdd} {tc(11)+edge} 0
+ {tc(12)} 0 {tc(12)+edge} {vdd}  {tc(13)} {vdd} {tc(13)+edge} 0  {tc(16)} 0 {tc(16)+edge} {vdd}  {tc(17)} {vdd} {tc(17)+edge} 0
+ {tc(18)} 0 {tc(18)+edge} {vdd}  {tc(19)} {vdd} {tc(19)+edge} 0  {tc(22)} 0 {tc(22)+edge} {vdd}  {tc(23)} {vdd} {tc(23)+edge} 0
+ {tc(24)} 0 {tc(24)+edge} {vdd}  {tc(25)} {vdd} {tc(25)+edge} 0  {tc(28)} 0 {tc(28)+edge} {vdd}  {tc(29)} {vdd} {tc(29)+edge} 0
+ {tc(30)} 0 {tc(30)+edge} {vdd}  {tc(31)} {vdd} {tc(31)+edge} 0  {tc(34)} 0 {tc(34)+edge} {vdd}  {tc(35)} {vdd} {tc(35)+edge} 0
+ {tc(36)} 0 {tc(36)+edge} {vdd}  {tc(37)} {vdd} {tc(37)+edge} 0  {tc(40)} 0 {tc(40)+edge} {vdd}  {tc(41)} {vdd} {tc(41)+edge} 0
+ {tc(42)} 0 {tc(42)+edge} {vdd}  {tc(43)} {vdd} {tc(43)+edge} 0  {tc(46)} 0 {tc(46)+edge} {vdd}  {tc(47)} {vdd} {tc(47)+edge} 0
+ )
vs1 s1_source 0 pwl(0 0
+ {tc(1)} 0 {tc(1)+edge} {vdd}  {tc(2)} {vdd} {tc(2)+edge} 0  {tc(3)} 0 {tc(3)+edge} {vdd}  {tc(4)} {vdd} {tc(4)+edge} 0
+ {tc(7)} 0 {tc(7)+edge} {vdd}  {tc(8)} {vdd} {tc(8)+edge} 0  {tc(9)} 0 {tc(9)+edge} {vdd}  {tc(10)} {vdd} {tc(10)+edge} 0
+ {tc(13)} 0 {tc(13)+edge} {vdd}  {tc(14)} {vdd} {tc(14)+edge} 0  {tc(15)} 0 {tc(15)+edge} {vdd}  {tc(16)} {vdd} {tc(16)+edge} 0
+ {tc(19)} 0 {tc(19)+edge} {vdd}  {tc(20)} {vdd} {tc(20)+edge} 0  {tc(21)} 0 {tc(21)+edge} {vdd}  {tc(22)} {vdd} {tc(22)+edge} 0
+ {tc(25)} 0 {tc(25)+edge} {vdd}  {tc(26)} {vdd} {tc(26)+edge} 0  {tc(27)} 0 {tc(27)+edge} {vdd}  {tc(28)} {vdd} {tc(28)+edge} 0
+ {tc(31)} 0 {tc(31)+edge} {vdd}  {tc(32)} {vdd} {tc(32)+edge} 0  {tc(33)} 0 {tc(33)+edge} {vdd}  {tc(34)} {vdd} {tc(34)+edge} 0
+ {tc(37)} 0 {tc(37)+edge} {vdd}  {tc(38)} {vdd} {tc(38)+edge} 0  {tc(39)} 0 {tc(39)+edge} {vdd}  {tc(40)} {vdd} {tc(40)+edge} 0
+ {tc(43)} 0 {tc(43)+edge} {vdd}  {tc(44)} {vdd} {tc(44)+edge} 0  {tc(45)} 0 {tc(45)+edge} {vdd}  {tc(46)} {vdd} {tc(46)+edge} 0
+ )
rs0 s0_source s0 1k
rs1 s1_source s1 1k

xdiv ck en s0 s1 out vdda 0 outdiv
xbuf out clk_out vcore 0 outbuf
cload clk_out 0 100f

.tran {tck/50} {stop} 0 {tck/50}

.control
set num_threads=1
option method=trap
run

let level = v(vdda)[0]/2
let tck = v(period)[0]
let from = v(count_from)[0]
let to = v(count_to)[0]
let shortest = 0.4*tck

* every phase at out between consecutive crossings of vdda/2 inside the window
let start_level = -1
meas tran start_level find v(out) at=$&from
let previous = -1
meas tran previous when v(out)=$&level td=$&from cross=1
* out may sit a little below ground, so only the sentinel marks a failed find
if start_level lt -0.5 | previous lt 0
  echo "outdiv_select: out never crosses vdda/2 in the window"
  quit 1
end
let rising = start_level lt level
let runts = 0
let phases = 0
let least_high = 1
let least_low = 1
let longest = 0
let n = 2
let crossing = previous
while crossing lt to
  let crossing = -1
  meas tran crossing when v(out)=$&level td=$&from cross=$&n
  if crossing lt 0
    echo "outdiv_select: out stopped before the end of the window"
    quit 1
  end
  let width = crossing - previous
  let runts = runts + (width lt shortest)
  let phases = phases + 1
  if rising
    let least_high = min(least_high, width)
  else
    let least_low = min(least_low, width)
  end
  let longest = max(longest, width)
  let rising = 1 - rising
  let previous = crossing
  let n = n + 1
end

* a run whose selects never took effect would show no phase of two ck periods
let min_high_ps = 1e12*least_high
let min_low_ps = 1e12*least_low
let max_phase_ps = 1e12*longest
if longest lt 1.8*tck
  echo "outdiv_select: no phase of divide by 4 seen, the selects did not take effect"
  quit 1
end

echo "phases = $&phases"
echo "min_high_ps = $&min_high_ps"
echo "min_low_ps = $&min_low_ps"
echo "max_phase_ps = $&max_phase_ps"

* start-up runs, one for each state of the three enable flops, with the select at divide by 1.
* en rises at 1 ns and ck starts at 2 ns. no pair can be taken before count1 has fallen twice,
* so any crossing of out in the first five ck periods counts as a runt. en then falls k/8 of a
* period after a rise of ck, 20 periods after ck starts, and out must end low with no short phase.
* vectors do not outlive a run, so the counts are carried in variables
set runts_so_far = "$&runts"
set startup_runts = 0
foreach k 0 1 2 3 4 5 6 7
  let bit1 = $k % 2
  let bit2 = floor($k/2) % 2
  let bit4 = floor($k/4) % 2
  let begin = 2e-9
  let falling_en = begin + 20*tck + $k*tck/8
  let end = falling_en + 3*tck
  let step = tck/50
  alterparam later=1
  alterparam start=2n
  alterparam rise_en=1n
  alterparam fall_en=$&falling_en
  alterparam on1=$&bit1
  alterparam on2=$&bit2
  alterparam on4=$&bit4
  reset
  tran $&step $&end 0 $&step
  if length(time) lt 2
    echo "outdiv_select: start-up run $k failed"
    quit 1
  end

  let level = v(vdda)[0]/2
  let tck = v(period)[0]
  let shortest = 0.4*tck
  let begin = 2e-9
  let falling_en = begin + 20*tck + $k*tck/8
  let bit1 = $k % 2
  let bit2 = floor($k/2) % 2
  let bit4 = floor($k/4) % 2

  * the forced state must be there at time zero
  let forced = abs(v(xdiv.enable1)[0] - bit1*2*level) + abs(v(xdiv.enable2)[0] - bit2*2*level) + abs(v(xdiv.enable4)[0] - bit4*2*level)
  if forced gt 0.9
    echo "outdiv_select: start-up state $k was not forced on the enable flops"
    quit 1
  end

  let earliest = begin + 5*tck
  let count = $startup_runts
  let last = -1
  meas tran last when v(out)=$&level cross=LAST
  if last lt 0
    echo "outdiv_select: out never switched in start-up state $k"
    quit 1
  end
  let previous = 0
  let seen = 0
  let n = 1
  let crossing = 0
  while crossing lt last
    let crossing = -1
    meas tran crossing when v(out)=$&level cross=$&n
    if crossing lt 0
      echo "outdiv_select: a crossing of out was lost in start-up state $k"
      quit 1
    end
    let width = crossing - previous
    if crossing lt earliest
      let count = count + 1
    end
    if n gt 1 & width lt shortest
      let count = count + 1
    end
    let previous = crossing
    let seen = seen + 1
    let n = n + 1
  end
  set startup_runts = "$&count"
  if seen lt 6
    echo "outdiv_select: start-up state $k never reached divide by 1"
    quit 1
  end
  if v(out)[length(time) - 1] gt level | previous gt falling_en + 1.5*tck
    echo "outdiv_select: out did not stay low after en fell in start-up state $k"
    quit 1
  end
end

let all_runts = $runts_so_far + $startup_runts
echo "runt_pulses = $&all_runts"
echo "startup_runts = $startup_runts"
quit
.endc

.end
