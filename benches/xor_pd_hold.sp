xor_pd held: filtered output against vdda/2 with fb from the drawn div16 and the lpf as load

vdda vdda 0 {vdd}
vhold hold 0 {vdd}

* the whole drawn div16, clocked at 800 MHz through a copy of the ring's tap buffer on vcore
vcore vcore 0 {vcore}
vtap tap_in 0 pulse(0 {vcore} 0.3n 60p 60p 565p 1.25n)
xtp1 tap tap_in vcore vcore sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn1 tap tap_in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtp2 ck tap vcore vcore sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn2 ck tap 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ck ck 0 8f
xdiv ck fb div4 vdda 0 div16
cw_div4 div4 0 6f

* reference pad at 50 MHz with 1 ns edges through its receiver
vref ref_in 0 pulse(0 {vdd} 3n 1n 1n 9n 20n)
rref ref_in ref_pad 50
xrx ref_pad ref vdda 0 ref_rx

xpd ref fb hold out vdda 0 xor_pd
xlf out vctrl 0 lpf

* top-level wires, estimated
cw_ref ref 0 4f
cw_fb fb 0 4f
cw_out out 0 3f
cw_vctrl vctrl 0 5f

* start the filter at vdda/2 so that it settles in a few time constants
.ic v(xlf.mid)={vdd/2} v(vctrl)={vdd/2}

.control
set num_threads=1
option method=trap
option klu gmin=1e-10 rshunt=1e9

* 15 reference cycles to settle, then ten whole 20 ns cycles of fb averaged in two halves
tran 10p 500n

let supply = 0
let source = -1
let early = -1
let late = -1
meas tran supply avg v(vdda) from=300n to=500n
meas tran source avg v(fb) from=300n to=500n
meas tran early avg v(vctrl) from=300n to=400n
meas tran late avg v(vctrl) from=400n to=500n

if supply > 0 & source > 0 & early > 0 & late > 0
  let signed_mv = 1000*((early + late)/2 - supply/2)
  let distance_mv = abs(signed_mv)
  let drift_mv = 1000*(late - early)
  let source_mv = 1000*(source - supply/2)
  echo "hold_offset_mv = $&distance_mv"
  echo "hold_offset_signed_mv = $&signed_mv"
  echo "hold_drift_mv = $&drift_mv"
  echo "fb_offset_mv = $&source_mv"
else
  echo "xor_pd_hold: a measure failed, no figure"
  quit 1
end
quit
.endc

.end
