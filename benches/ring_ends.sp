ring fast end: band 0 at the bottom of the control window, with the ring's loads

.include spice/bias.spice
.include spice/div16.spice
.include spice/outdiv.spice
.include spice/outbuf.spice
.include spice/ring.spice
.include benches/top_wires.spice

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
vs0 s0 0 0
vs1 s1 0 0

* the ring under test with bias, outdiv and outbuf as in the loop, and div16 as its second load
xpath vctrl b0 b1 b2 b3 b4 b5 en s0 s1 ck clk_out vdda vcore 0 clock_path
xdiv ck div div4 vdda 0 div16
cload clk_out 0 100f

* the ring's only dc point is unstable, so start it off balance
.ic v(xpath.xring.n1)=0 v(xpath.xring.n2)={vcore} v(xpath.xring.n3)=0

.control
set num_threads=1
option method=trap
option klu gmin=1e-10 rshunt=1e9

* band 0 with vctrl at vdda/6, the fastest point of the control window. twenty
* ring cycles at 1.9 GHz or more fit in 20 ns after 10 ns of start-up
let f_high = 0
tran 10p 30n
meas tran t_high trig v(ck) val=0.8 td=10n rise=1 targ v(ck) val=0.8 td=10n rise=11
if t_high > 0
  let f_high = 10/t_high/1e6
end
if f_high > 0
  echo "f_high_mhz = $&f_high"
else
  echo "ring_ends: no period in band 0"
end
quit
.endc

.end
