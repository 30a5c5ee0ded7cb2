vwin thresholds against a slow vctrl ramp with ripple at twice the reference

vdda vdda 0 {vdd}

* enable, dropped once with vctrl high and once with vctrl low
ven en_source 0 pwl(0 {vdd} 12200n {vdd} 12201n 0 12500n 0 12501n {vdd} 24450n {vdd} 24451n 0)
ren en_source en 1k

* vctrl mean, 0.02 mV/ns at 1.8 V across each threshold
vramp ramp 0 pwl(
+ 0 {vdd/6}  300n {vdd/6}  400n {0.22*vdd}  5800n {0.28*vdd}
+ 6000n {0.5*vdd}  6300n {0.5*vdd}  6500n {0.72*vdd}  11900n {0.78*vdd}
+ 12000n {5*vdd/6}  12700n {5*vdd/6}  12800n {0.78*vdd}  18200n {0.72*vdd}
+ 18400n {0.5*vdd}  18700n {0.5*vdd}  18900n {0.28*vdd}  24300n {0.22*vdd}
+ 24400n {vdd/6}
+ )

* detector output at mid window, a 50% square at 100 MHz from rail to rail, here centred on the ramp.
* it passes the filter with more ripple than the narrower pulses near either threshold. it starts
* from zero, so the operating point puts vctrl on the ramp
vdetector detector ramp pwl(0 0 50p {vdd/2} 4.95n {vdd/2} 5.05n {-vdd/2} 9.95n {-vdd/2} 10n 0) r=0

* loop filter, a twin without vwin, and a third fed by the ramp alone for the mean
rdrive detector filter_in 450
xfilter filter_in vctrl 0 lpf
rdrive_twin detector twin_in 450
xfilter_twin twin_in vctrl_twin 0 lpf
rdrive_mean ramp mean_in 450
xfilter_mean mean_in vctrl_mean 0 lpf

* input current
vsense vctrl vctrl_pin 0

xwin vctrl_pin en lo hi vdda 0 vwin

* wire and one standard-cell input
cload_lo lo 0 7f
cload_hi hi 0 7f

.tran 0.25n 24700n 0 0.25n

.control
set num_threads=1
run

let vd = v(vdda)[0]
let half = vd/2
set half = $&half
let supply = -i(vdda)
let kick = abs(v(vctrl) - v(vctrl_twin))
let missing = -1e30

* thresholds, vctrl rising then falling
let lo_rise = missing
let hi_rise = missing
let hi_fall = missing
let lo_fall = missing
meas tran lo_rise find v(vctrl_mean) when v(lo)=$half fall=1 from=400n to=5800n
meas tran hi_rise find v(vctrl_mean) when v(hi)=$half rise=1 from=6500n to=11900n
meas tran hi_fall find v(vctrl_mean) when v(hi)=$half fall=1 from=12800n to=18200n
meas tran lo_fall find v(vctrl_mean) when v(lo)=$half rise=1 from=18900n to=24300n

* toggles inside each ramp window
let count = length(time)
let last = count - 1
let before = count - 2
let lo_step = abs((v(lo)[1,last] gt half) - (v(lo)[0,before] gt half))
let hi_step = abs((v(hi)[1,last] gt half) - (v(hi)[0,before] gt half))
let t = time[1,last]
let lo_rise_toggles = floor(mean(lo_step*((t ge 400n) and (t le 5800n)))*last + 0.5)
let hi_rise_toggles = floor(mean(hi_step*((t ge 6500n) and (t le 11900n)))*last + 0.5)
let hi_fall_toggles = floor(mean(hi_step*((t ge 12800n) and (t le 18200n)))*last + 0.5)
let lo_fall_toggles = floor(mean(lo_step*((t ge 18900n) and (t le 24300n)))*last + 0.5)

* supply current at rest, lo set, both clear, hi set, then enable low twice
let i_lo = missing
let i_mid = missing
let i_hi = missing
let i_off_high = missing
let i_off_low = missing
meas tran i_lo avg supply from=150n to=300n
meas tran i_mid avg supply from=6100n to=6300n
meas tran i_hi avg supply from=12050n to=12200n
meas tran i_off_high avg supply from=12350n to=12500n
meas tran i_off_low avg supply from=24550n to=24700n

* outputs with enable low, and hi again after enable returns
let lo_off_high = missing
let hi_off_high = missing
let lo_off_low = missing
let hi_off_low = missing
let hi_back = missing
meas tran lo_off_high max v(lo) from=12350n to=12500n
meas tran hi_off_high max v(hi) from=12350n to=12500n
meas tran lo_off_low max v(lo) from=24550n to=24700n
meas tran hi_off_low max v(hi) from=24550n to=24700n
meas tran hi_back find v(hi) at=12700n

* loading of vctrl
* the charge is taken over the whole rising ramp. the kick is the rise of the departure from the
* unloaded twin in the 50 ns after each toggle over its largest value in the 250 ns before. the
* departure before a toggle is the ripple lost to the gate capacitance, reported as loading
let charge = missing
let v_start = missing
let v_end = missing
meas tran charge integ i(vsense) from=300n to=12000n
meas tran v_start find v(vctrl_mean) at=300n
meas tran v_end find v(vctrl_mean) at=12000n
let t_lo_rise = missing
let t_hi_rise = missing
let t_hi_fall = missing
let t_lo_fall = missing
meas tran t_lo_rise when v(lo)=$half fall=1 from=400n to=5800n
meas tran t_hi_rise when v(hi)=$half rise=1 from=6500n to=11900n
meas tran t_hi_fall when v(hi)=$half fall=1 from=12800n to=18200n
meas tran t_lo_fall when v(lo)=$half rise=1 from=18900n to=24300n
let lost_times = (t_lo_rise eq missing) + (t_hi_rise eq missing) + (t_hi_fall eq missing) + (t_lo_fall eq missing)
if lost_times > 0
  echo "vwin: $&lost_times toggle times failed"
  quit 1
end
let kick_worst = 0
let loading_worst = 0
foreach crossing t_lo_rise t_hi_rise t_hi_fall t_lo_fall
  let before_start = $crossing - 255e-9
  let before_end = $crossing - 5e-9
  let after_end = $crossing + 45e-9
  set before_start = $&before_start
  set before_end = $&before_end
  set after_end = $&after_end
  let before_$crossing = missing
  let after_$crossing = missing
  meas tran before_$crossing max kick from=$before_start to=$before_end
  meas tran after_$crossing max kick from=$before_end to=$after_end
  if before_$crossing eq missing or after_$crossing eq missing
    echo "vwin: kick measure failed at $crossing"
    quit 1
  end
  let kick_worst = max(kick_worst, after_$crossing - before_$crossing)
  let loading_worst = max(loading_worst, before_$crossing)
end

* ripple on the unloaded twin at mid window
let ripple_max = missing
let ripple_min = missing
meas tran ripple_max max v(vctrl_twin) from=6100n to=6300n
meas tran ripple_min min v(vctrl_twin) from=6100n to=6300n

* every measure must have run
let lost = 0
let lost = lost + (lo_rise eq missing)
let lost = lost + (hi_rise eq missing)
let lost = lost + (hi_fall eq missing)
let lost = lost + (lo_fall eq missing)
let lost = lost + (i_lo eq missing)
let lost = lost + (i_mid eq missing)
let lost = lost + (i_hi eq missing)
let lost = lost + (i_off_high eq missing)
let lost = lost + (i_off_low eq missing)
let lost = lost + (lo_off_high eq missing)
let lost = lost + (hi_off_high eq missing)
let lost = lost + (lo_off_low eq missing)
let lost = lost + (hi_off_low eq missing)
let lost = lost + (hi_back eq missing)
let lost = lost + (charge eq missing)
let lost = lost + (v_start eq missing)
let lost = lost + (v_end eq missing)
let lost = lost + (ripple_max eq missing)
let lost = lost + (ripple_min eq missing)
if lost > 0
  echo "vwin: $&lost measures failed"
  quit 1
end

let lo_rise_frac = lo_rise/vd
let lo_fall_frac = lo_fall/vd
let hi_rise_frac = hi_rise/vd
let hi_fall_frac = hi_fall/vd
let lo_hysteresis_mv = 1000*(lo_rise - lo_fall)
let hi_hysteresis_mv = 1000*(hi_rise - hi_fall)
let chatter = max(max(lo_rise_toggles, hi_rise_toggles), max(hi_fall_toggles, lo_fall_toggles)) - 1
let power_uw = 1e6*vd*max(max(i_lo, i_mid), i_hi)
let off_current_ua = 1e6*max(i_off_high, i_off_low)
let off_output_v = max(max(lo_off_high, hi_off_high), max(lo_off_low, hi_off_low))
let hi_back_frac = hi_back/vd
let input_cap_ff = 1e15*charge/(v_end - v_start)
let vctrl_kick_mv = 1000*kick_worst
let vctrl_loading_mv = 1000*loading_worst
let ripple_mv = 1000*(ripple_max - ripple_min)

echo "lo_rise_frac = $&lo_rise_frac"
echo "lo_fall_frac = $&lo_fall_frac"
echo "hi_rise_frac = $&hi_rise_frac"
echo "hi_fall_frac = $&hi_fall_frac"
echo "lo_hysteresis_mv = $&lo_hysteresis_mv"
echo "hi_hysteresis_mv = $&hi_hysteresis_mv"
echo "lo_rise_toggles = $&lo_rise_toggles"
echo "lo_fall_toggles = $&lo_fall_toggles"
echo "hi_rise_toggles = $&hi_rise_toggles"
echo "hi_fall_toggles = $&hi_fall_toggles"
echo "chatter = $&chatter"
echo "power_uw = $&power_uw"
echo "off_current_ua = $&off_current_ua"
echo "off_output_v = $&off_output_v"
echo "hi_back_frac = $&hi_back_frac"
echo "input_cap_ff = $&input_cap_ff"
echo "vctrl_kick_mv = $&vctrl_kick_mv"
echo "vctrl_loading_mv = $&vctrl_loading_mv"
echo "ripple_mv = $&ripple_mv"
quit
.endc
.end
