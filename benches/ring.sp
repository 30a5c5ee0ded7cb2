ring bands with div16 and outdiv as loads

.include spice/elkdroopclock.spice

* supplies
vdda vdda 0 {vdd}
vcore vcore 0 {vcore}

* static controls through a source impedance
ven en_s 0 {vdd}
ren en_s en 1k
vs0 s0_s 0 0
rs0 s0_s s0 1k
vs1 s1_s 0 0
rs1 s1_s s1 1k
vctl vctrl_s 0 pwl 0 {vdd/2}
rctl vctrl_s vctrl 1k
vb0 b0_s 0 0
rb0 b0_s b0 1k
vb1 b1_s 0 0
rb1 b1_s b1 1k
vb2 b2_s 0 0
rb2 b2_s b2 1k
vb3 b3_s 0 0
rb3 b3_s b3 1k
vb4 b4_s 0 0
rb4 b4_s b4 1k
vb5 b5_s 0 0
rb5 b5_s b5 1k

xpath vctrl b0 b1 b2 b3 b4 b5 en s0 s1 ck clk_out vdda vcore 0 clock_path
xdiv ck div div4 vdda 0 div16
cload clk_out 0 100f

* the ring's only dc point is unstable, so start it off balance
.ic v(xpath.xring.n1)=0 v(xpath.xring.n2)={vcore} v(xpath.xring.n3)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* the operating point failed gmin and source stepping at ff, -40 C, in some
* mismatch samples, where plates behind off switches nearly float. with klu, a
* gmin of 100 pS and 1 Tohm on every node, every failing sample converged.
option klu gmin=1e-10 rshunt=1e12

let vd = @vdda[dc]
let first = 0
let last = 63

* first period estimate, band 0 at mid window
tran 10p 6n
let tcycle = 0
meas tran tcycle trig v(ck) val=0.8 rise=3 targ v(ck) val=0.8 rise=6
set cycle = $&tcycle
setplot const
destroy all
let period = 0.7e-9
if $cycle > 0
  let period = $cycle/3
end
echo "* band vctrl from to" > ring_windows.txt

* one run a band. vctrl steps through seven points, each held for most of a
* cycle to settle and then for a window that holds at least three rising edges.
let band = first
while band <= last
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8) - 2*floor(band/16)
  let bit4 = floor(band/16) - 2*floor(band/32)
  let bit5 = floor(band/32)
  let v0 = bit0*vd
  let v1 = bit1*vd
  let v2 = bit2*vd
  let v3 = bit3*vd
  let v4 = bit4*vd
  let v5 = bit5*vd
  alter vb0 dc = v0
  alter vb1 dc = v1
  alter vb2 dc = v2
  alter vb3 dc = v3
  alter vb4 dc = v4
  alter vb5 dc = v5

  * the period grows with the band, so leave it some room. the first point
  * gets six cycles because near vdda/6 the fine slices settle slowly.
  let tp = period*1.04
  let start = 6*tp
  let hold = 4.0*tp
  let edge = 20e-12
  let p3 = vd*3/18
  let p5 = vd*5/18
  let p7 = vd*7/18
  let p9 = vd*9/18
  let p11 = vd*11/18
  let p13 = vd*13/18
  let p15 = vd*15/18
  let s5 = start + hold
  let s7 = start + 2*hold
  let s9 = start + 3*hold
  let s11 = start + 4*hold
  let s13 = start + 5*hold
  let s15 = start + 6*hold
  let e5 = s5 + edge
  let e7 = s7 + edge
  let e9 = s9 + edge
  let e11 = s11 + edge
  let e13 = s13 + edge
  let e15 = s15 + edge
  alter @vctl[pwl] = [ 0 $&p3 $&s5 $&p3 $&e5 $&p5 $&s7 $&p5 $&e7 $&p7 $&s9 $&p7 $&e9 $&p9 $&s11 $&p9 $&e11 $&p11 $&s13 $&p11 $&e13 $&p13 $&s15 $&p13 $&e15 $&p15 ]
  let tstep = tp/50
  let tstop = start + 7*hold
  tran $&tstep $&tstop

  set file = ring_{$&band}.txt
  wrdata $file v(ck)
  let point = 3
  let from = start + 0.8*tp
  while point <= 15
    let to = from + hold - 0.8*tp
    let vc = vd*point/18
    echo "$&band $&vc $&from $&to" >> ring_windows.txt
    let from = from + hold
    let point = point + 2
  end

  * carry the last period forward to size the next band
  let tcycle = 0
  meas tran tcycle trig v(ck) val=0.8 td=$&s15 rise=2 targ v(ck) val=0.8 td=$&s15 rise=4
  set cycle = $&tcycle
  setplot const
  destroy all
  if $cycle > 0
    let period = $cycle/2
  end
  let band = band + 1
end
quit
.endc

.end
