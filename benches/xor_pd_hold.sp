xor_pd held: filtered output against vdda/2 with fb from a div16 output stage and the lpf as load

vdda vdda 0 {vdd}
vhold hold 0 {vdd}

* last stage of div16 at 50 MHz: a stimulus with 100 ps edges and exactly 10 ns high time at
* mid-rail, through two inverters sized like div16's xpmid/xnmid and xpout/xnout
vq4 q4 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xpmid q4b q4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmid q4b q4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpout fb q4b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnout fb q4b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_div fb 0 2f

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
