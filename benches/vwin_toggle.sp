vwin toggles at each threshold crossing with 4% of vdda of 100 MHz ripple on vctrl

.param ripple_swing = 1

vdda vdda 0 {vdd}
ven en 0 {vdd}

* vctrl mean, 0.09 mV/ns at 1.8 V through each threshold, fast between them. the mean takes about
* 900 ns (90 ripple periods) to cross a ripple band of 80 mV and 350 ns to cross the hysteresis
vramp ramp 0 pwl(
+ 0 {0.2*vdd}  400n {0.2*vdd}  2400n {0.3*vdd}  2500n {0.3*vdd}
+ 2700n {0.7*vdd}  2900n {0.7*vdd}  4900n {0.8*vdd}  5000n {0.8*vdd}
+ 7000n {0.7*vdd}  7100n {0.7*vdd}  7300n {0.3*vdd}  7500n {0.3*vdd}
+ 9500n {0.2*vdd}  9700n {0.2*vdd}
+ )

* detector square at 100 MHz, zero mean about the ramp. its swing is set in the control block from the
* filter's gain at 100 MHz and exceeds the rails, because the project's filter takes off more than the 30 dB
* that its row allows and the ripple asked for on vctrl is what 30 dB leaves
vdetector detector ramp dc 0 ac 1 pulse({-ripple_swing/2} {ripple_swing/2} 0 50p 50p 4.95n 10n)

* the loop filter at the detector's output resistance, and a twin fed by the ramp alone for the mean
rdrive detector filter_in 450
xfilter filter_in vctrl 0 lpf
rdrive_mean ramp mean_in 450
xfilter_mean mean_in vctrl_mean 0 lpf

xwin vctrl en lo hi vdda 0 vwin

* wire and one standard-cell input
cload_lo lo 0 7f
cload_hi hi 0 7f

.control
set num_threads=1

* swing for 4.4% of vdda peak to peak on vctrl, from the fundamental of the square
op
let supply = v(vdda)
set supply = $&supply
ac lin 1 100meg 100meg
let gain = mag(v(vctrl))
let swing = 0.044*$supply*pi/(4*gain)
echo "filter_gain_100mhz = $&gain"
echo "ripple_swing_v = $&swing"
alterparam ripple_swing = $&swing
reset

tran 0.25n 9700n 0 0.25n

let vd = v(vdda)[0]
let half = vd/2
let missing = -1e30

* crossing windows, each ramp and 100 ns of its flat end
let start = vector(4)
let stop = vector(4)
let start[0] = 400n
let stop[0] = 2500n
let start[1] = 2900n
let stop[1] = 5000n
let start[2] = 5000n
let stop[2] = 7100n
let start[3] = 7500n
let stop[3] = 9700n

* toggles of lo and hi between successive points
let count = length(time)
let last = count - 1
let before = count - 2
let t = time[1,last]
let lo_step = abs((v(lo)[1,last] gt half) - (v(lo)[0,before] gt half))
let hi_step = abs((v(hi)[1,last] gt half) - (v(hi)[0,before] gt half))
let ripple = v(vctrl) - v(vctrl_mean)

let extra = 0
let ripple_least = 1e30
let lost = 0
let i = 0
while i < 4
  let from = start[i]
  let to = stop[i]
  let inside = (t ge from) and (t le to)
  let lo_toggles = floor(mean(lo_step*inside)*last + 0.5)
  let hi_toggles = floor(mean(hi_step*inside)*last + 0.5)
  let toggles = lo_toggles + hi_toggles
  echo "crossing $&i: lo $&lo_toggles hi $&hi_toggles"
  let extra = extra + abs(toggles - 1)

  set from = $&from
  set to = $&to
  let ripple_high = missing
  let ripple_low = missing
  meas tran ripple_high max ripple from=$from to=$to
  meas tran ripple_low min ripple from=$from to=$to
  let lost = lost + (ripple_high eq missing) + (ripple_low eq missing)
  let ripple_least = min(ripple_least, ripple_high - ripple_low)
  let i = i + 1
end

if lost > 0
  echo "vwin: $&lost ripple measures failed"
  quit 1
end

let ripple_mv = 1000*ripple_least
let ripple_frac = ripple_least/vd
if ripple_frac lt 0.04
  echo "vwin: ripple on vctrl $&ripple_mv mV, short of 4% of vdda"
  quit 1
end

let extra_toggles = extra
echo "ripple_mv = $&ripple_mv"
echo "ripple_frac = $&ripple_frac"
echo "extra_toggles = $&extra_toggles"
quit
.endc
.end
