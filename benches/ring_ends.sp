ring ends: band 0 at the bottom and band 63 at the top of the control window, with the ring's loads

* the ring under test with bias, div16 and outdiv behind its tap buffer, as in the loop
.include spice/bias.spice
.include spice/div16.spice
.include spice/outdiv.spice
.include spice/outbuf.spice
.include spice/ring.spice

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

xbias en vbp vdda 0 bias
xring vctrl b0 b1 b2 b3 b4 b5 vbp ck vcore 0 ring
xodiv ck s0 s1 odiv_out vdda 0 outdiv
xobuf odiv_out clk_out vcore 0 outbuf
xdiv ck div div4 vdda 0 div16

* wires between the blocks, as in clock_path
cw_vbp vbp 0 5f
cw_ck ck 0 8f
cw_odiv odiv_out 0 4f

* the ring's only dc point is unstable, so start it off balance
.ic v(xring.n1)=0 v(xring.n2)={vcore} v(xring.n3)=0

.control
set num_threads=1
option method=trap
option klu gmin=1e-10 rshunt=1e9
let vd = @vdda[dc]

* band 0 with vctrl at vdda/6, the fastest point of the control window. twenty
* ring cycles at 1.9 GHz or more fit in 20 ns after 10 ns of start-up
let f_high = 0
tran 10p 30n
meas tran t_high trig v(ck) val=0.8 td=10n rise=1 targ v(ck) val=0.8 td=10n rise=11
if t_high > 0
  let f_high = 10/t_high/1e6
end
setplot const
destroy all

* band 63 with vctrl at 5/6 of vdda, the slowest point
alter vb0 dc = vd
alter vb1 dc = vd
alter vb2 dc = vd
alter vb3 dc = vd
alter vb4 dc = vd
alter vb5 dc = vd
let vtop = vd*20/24
alter vctl dc = vtop
let f_low = 0
tran 20p 50n
meas tran t_low trig v(ck) val=0.8 td=15n rise=1 targ v(ck) val=0.8 td=15n rise=11
if t_low > 0
  let f_low = 10/t_low/1e6
end

if f_high > 0
  echo "f_high_mhz = $&f_high"
else
  echo "ring_ends: no period in band 0"
end
if f_low > 0
  echo "f_low_mhz = $&f_low"
else
  echo "ring_ends: no period in band 63"
end
quit
.endc

.end
