ring bands with the bias and div16

.include benches/top_wires.spice

* supplies
vdda vdda 0 {vdd}
vcore vcore 0 {vcore}

* static controls through a source impedance
ven en_s 0 {vdd}
ren en_s en 1k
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


xpath vctrl b0 b1 b2 b3 b4 b5 en ck vdda vcore 0 ring_path
xdiv ck div div4 vdda 0 div16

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

* vctrl points in 24ths of vdda: both ends of the control window, both ends
* of the guarded window and three points inside
let p4 = vd*4/24
let p6 = vd*6/24
let p9 = vd*9/24
let p12 = vd*12/24
let p15 = vd*15/24
let p18 = vd*18/24
let p20 = vd*20/24

* held window, from lo's assert level to hi's in fractions of vdda, with the
* ripple on vctrl counted
let held_low = 0.22
let held_high = 0.78
let plow = vd*held_low
let phigh = vd*held_high

* served range in Hz, and the room left on either side of it when a band's
* ends, read over two periods here, decide whether it can serve
let serve_low = 704e6
let serve_high = 896e6
let serve_margin = 0.02

* first period estimate, band 0 at the top of the window, its slowest point.
* 15 ns after start-up hold eight rising edges of a ring as slow as 550 MHz.
alter @vctl[pwl] = [ 0 $&p20 1 $&p20 ]
tran 20p 20n
let tcycle = 0
meas tran tcycle trig v(ck) val=0.8 td=5n rise=2 targ v(ck) val=0.8 td=5n rise=8
set cycle = $&tcycle
setplot const
destroy all
if $cycle > 0
  let period = $cycle/6
  echo "* band vctrl from to file" > ring_windows.txt
  echo "* vdda $&vd" >> ring_windows.txt
  echo "* held $&held_low $&held_high" >> ring_windows.txt
  let serve_low_mhz = serve_low/1e6
  let serve_high_mhz = serve_high/1e6
  echo "* served $&serve_low_mhz $&serve_high_mhz" >> ring_windows.txt
else
  echo "ring: no period estimate from band 0"
  let last = -1
end

* one run a band. vctrl steps through the seven points, each held for most of
* a cycle to settle and then for a window that holds at least three rising edges.
* the held window's high edge comes after them, so the seven read as they did
* alone.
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

  * the period is carried from the slowest point of the band before, and the
  * next band is at most a few percent slower. the first point gets six cycles
  * because the fine slices settle slowly at the bottom.
  let tp = period*1.05
  let start = 6*tp
  let hold = 4.0*tp
  let edge = 20e-12
  let s6 = start + hold
  let s9 = start + 2*hold
  let s12 = start + 3*hold
  let s15 = start + 4*hold
  let s18 = start + 5*hold
  let s20 = start + 6*hold
  let e6 = s6 + edge
  let e9 = s9 + edge
  let e12 = s12 + edge
  let e15 = s15 + edge
  let e18 = s18 + edge
  let e20 = s20 + edge
  let step_high = start + 7*hold
  let edge_high = step_high + edge
  alter @vctl[pwl] = [ 0 $&p4 $&s6 $&p4 $&e6 $&p6 $&s9 $&p6 $&e9 $&p9 $&s12 $&p9 $&e12 $&p12 $&s15 $&p12 $&e15 $&p15 $&s18 $&p15 $&e18 $&p18 $&s20 $&p18 $&e20 $&p20 $&step_high $&p20 $&edge_high $&phigh ]
  let tstep = tp/50
  let tstop = start + 8*hold
  tran $&tstep $&tstop

  set file = ring_{$&band}.txt
  wrdata $file v(ck)
  let from = start + 0.8*tp
  foreach point 4 6 9 12 15 18 20
    let to = from + hold - 0.8*tp
    let vc = vd*$point/24
    echo "$&band $&vc $&from $&to $file" >> ring_windows.txt
    let from = from + hold
  end
  let to = from + hold - 0.8*tp
  echo "$&band $&phigh $&from $&to $file" >> ring_windows.txt

  * carry the last period forward to size the next band
  let tcycle = 0
  meas tran tcycle trig v(ck) val=0.8 td=$&s20 rise=1 targ v(ck) val=0.8 td=$&s20 rise=3
  set cycle = $&tcycle

  * two periods at the fastest point, for the served-range test below
  let fast_from = start + 0.8*tp
  let tfast = 0
  meas tran tfast trig v(ck) val=0.8 td=$&fast_from rise=1 targ v(ck) val=0.8 td=$&fast_from rise=3
  set fast = $&tfast
  setplot const
  destroy all

  * the low edge gets its own run from an operating point there, read as the
  * first point is. after the step down from 5/6 of vdda it still read 2 MHz
  * slow four cycles later, below the point at 1/4 of vdda.
  * only the held figures of the serving bands read it, so a band whose
  * fastest point lies below the served range, or whose slowest lies above
  * it, by more than the margin skips the run.
  let f_top = 1e12
  let f_bottom = 0
  if $fast > 0
    let f_top = 2/$fast
  end
  if $cycle > 0
    let f_bottom = 2/$cycle
  end
  if f_top*(1 + serve_margin) >= serve_low and f_bottom <= serve_high*(1 + serve_margin)
    alter @vctl[pwl] = [ 0 $&plow 1 $&plow ]
    let tstop = start + hold
    tran $&tstep $&tstop
    set file = ring_{$&band}_low.txt
    wrdata $file v(ck)
    let from = start + 0.8*tp
    echo "$&band $&plow $&from $&tstop $file" >> ring_windows.txt
    setplot const
    destroy all
  end

  if $cycle > 0
    let period = $cycle/2
  end
  let band = band + 1
end
quit
.endc

.end
