* lpf ripple attenuation behind the drawn detector with the loop's loads

vdda vdda 0 {vdd}
vcore vcore 0 {vcore}

* ref and fb at 50 MHz in quadrature, each high for exactly 10 ns at mid-rail, so out is a
* 100 MHz square of 50% duty and vctrl settles at mid window. the dc values hold the detector
* still for the ac runs, and fb's is raised there to hold out high
vref ref 0 dc 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
vfb fb 0 dc 0 pulse(0 {vdd} 6n 100p 100p 9.9n 20n)
vhold hold 0 0
xpd ref fb hold out vdda 0 xor_pd

* the sense source carries the filter's input current, and ipd probes the held driver
vsense out in 0
ipd 0 in dc 0 ac 1
xlf in vctrl 0 lpf

* ring stopped at band 0, its lightest load, with the header held off as bias does with en low
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
xpullup vbp 0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xring vctrl b0 b1 b2 b3 b4 b5 vbp ck vcore 0 ring

* window comparator enabled, outputs into a wire and one standard-cell input each
ven en 0 {vdd}
xwin vctrl en lo hi vdda 0 vwin
cload_lo lo 0 7f
cload_hi hi 0 7f

.ic v(xlf.mid)={vdd/2} v(vctrl)={vdd/2}

.control
set num_threads=1
option klu gmin=1e-10 rshunt=1e12
let missing = -1e30

op
let supply = v(vdda)
set supply = $&supply

* held driver, out low and then high, with the filter open at 10 kHz
ac dec 50 10k 300meg
let rpd_low = real(v(in)[0])
let h = db(v(vctrl) / v(in))
let gain_dc_low = h[0]
let f3db_low = missing
meas ac f3db_low when h=-3
if f3db_low = missing
  echo "lpf_atten: no -3 dB point with out held low"
  quit 1
end
set rpd_low = $&rpd_low
set gain_dc_low = $&gain_dc_low
set f3db_low = $&f3db_low

alter vfb dc = $supply
ac dec 50 10k 300meg
let rpd_high = real(v(in)[0])
let h = db(v(vctrl) / v(in))
let gain_dc_high = h[0]
let f3db_high = missing
meas ac f3db_high when h=-3
if f3db_high = missing
  echo "lpf_atten: no -3 dB point with out held high"
  quit 1
end
set rpd_high = $&rpd_high
set gain_dc_high = $&gain_dc_high
set f3db_high = $&f3db_high
alter vfb dc = 0

* detector running, 8 reference cycles to settle and then 4 more
tran 100p 240n
linearize v(in) v(vctrl) vsense#branch

* 100 MHz components by a sum over the uniform grid. the window holds whole reference cycles
* because out's alternate pulses differ slightly, and the 50 MHz that this leaves on vctrl
* leaks into the sum over any other span
let window = (time ge 159.95n) and (time lt 239.95n)
let count = length(window)
let points = mean(window)*count
if points ne 800
  echo "lpf_atten: $&points points in the window"
  quit 1
end
let scale = count/points
let phase = 2*pi*100e6*time
let cosine = window*cos(phase)
let sine = window*sin(phase)
let in_ac = 2*scale*sqrt(mean(cosine*v(in))^2 + mean(sine*v(in))^2)
let out_ac = 2*scale*sqrt(mean(cosine*v(vctrl))^2 + mean(sine*v(vctrl))^2)
let current_ac = 2*scale*sqrt(mean(cosine*i(vsense))^2 + mean(sine*i(vsense))^2)
let out_dc = scale*mean(window*v(vctrl))
if in_ac le 0 or out_ac le 0 or current_ac le 0 or out_dc le 0
  echo "lpf_atten: no 100 MHz component on in or vctrl"
  quit 1
end

* a rail-to-rail square of 50% duty stands for the unloaded detector
let ideal_ac = 2*$supply/pi

let rpd_ohm = ($rpd_low + $rpd_high)/2
let rsrc_ohm = (ideal_ac - in_ac)/current_ac
let vctrl_v = out_dc
let gain_dc_db = ($gain_dc_low + $gain_dc_high)/2
let f3db_mhz = ($f3db_low + $f3db_high)/2e6
let atten_100mhz_db = 20*log10(in_ac/out_ac)
let atten_source_100mhz_db = 20*log10(ideal_ac/out_ac)
echo "rpd_ohm = $&rpd_ohm"
echo "rsrc_ohm = $&rsrc_ohm"
echo "vctrl_v = $&vctrl_v"
echo "gain_dc_db = $&gain_dc_db"
echo "f3db_mhz = $&f3db_mhz"
echo "atten_100mhz_db = $&atten_100mhz_db"
echo "atten_source_100mhz_db = $&atten_source_100mhz_db"
quit
.endc
.end
