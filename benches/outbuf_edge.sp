outbuf edges into 100 fF, driven by outdiv at divide-by-1 with an 896 MHz clock

.param tck={1/896e6}

vdda vdda 0 {vdd}
vcore vcore 0 {vcore}

* ring clock at the tap, through a copy of the ring's tap buffer
vclock n3 0 pulse(0 {vcore} 0.3n 100p 100p {tck/2-100p} {tck})
xtp1 tap n3 vcore vcore sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtn1 tap n3 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtp2 ck tap vcore vcore sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn2 ck tap 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* selects at 00, divide by 1, and en raised before ck starts
vs0 s0 0 0
vs1 s1 0 0
ven en 0 pwl(0 0 0.1n 0 0.2n {vdd})

xdiv ck en s0 s1 odiv_out vdda 0 outdiv
xbuf odiv_out clk_out vcore 0 outbuf

* top-level wire, estimated, and the clock tree
cw_odiv odiv_out 0 4f
cload clk_out 0 100f

.control
set num_threads=1
option method=trap

* outdiv takes the select pair within 15 ck periods after ck starts, so the edges are read
* from 19 ns on
tran 5p 26n
if length(time) < 2
  echo "outbuf_edge: transient failed"
  quit 1
end

let supply = v(vcore)[length(time) - 1]
let low = 0.2*supply
let middle = 0.5*supply
let high = 0.8*supply

* each edge is counted from a mid-rail crossing of the opposite sense, so that both
* thresholds fall on the same edge
let rise_from = -1
let fall_from = -1
meas tran rise_from when v(clk_out)=$&middle fall=1 td=19n
meas tran fall_from when v(clk_out)=$&middle rise=1 td=19n
if rise_from < 0 | fall_from < 0
  echo "outbuf_edge: no output edge after 19 ns"
  quit 1
end

* four periods of divide-by-1
let period = -1
meas tran period trig v(clk_out) val=$&middle td=$&rise_from rise=1 targ v(clk_out) val=$&middle td=$&rise_from rise=5
if period < 0
  echo "outbuf_edge: no period"
  quit 1
end
let period_ps = 1e12*period/4
if abs(period_ps - 1116.07) > 20
  echo "outbuf_edge: output period $&period_ps ps, not divide-by-1"
  quit 1
end

* four rises and four falls
let rise_worst = 0
let fall_worst = 0
let edge = 1
while edge <= 4
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time trig v(clk_out) val=$&low td=$&rise_from rise=$&edge targ v(clk_out) val=$&high td=$&rise_from rise=$&edge
  meas tran fall_time trig v(clk_out) val=$&high td=$&fall_from fall=$&edge targ v(clk_out) val=$&low td=$&fall_from fall=$&edge
  if rise_time <= 0 | fall_time <= 0 | rise_time > period/2 | fall_time > period/2
    echo "outbuf_edge: edge $&edge not measured"
    quit 1
  end
  if rise_time > rise_worst
    let rise_worst = rise_time
  end
  if fall_time > fall_worst
    let fall_worst = fall_time
  end
  let edge = edge + 1
end

let rise_ps = 1e12*rise_worst
let fall_ps = 1e12*fall_worst
let edge_max_ps = rise_ps
if fall_ps > rise_ps
  let edge_max_ps = fall_ps
end
echo "edge_max_ps = $&edge_max_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "period_ps = $&period_ps"
quit
.endc

.end
