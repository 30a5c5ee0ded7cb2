vcore droop through the ring, outdiv at divide-by-1 and outbuf

.include benches/top_wires.spice

* for div16_input. signoff drops the file's div16 and keeps the buffer, so the
* deck needs no copy of its own
.include spice/div16.spice

* supplies, vcore falls 90 mV in 2 ns at 30 ns
vdda vdda 0 {vdd}
vcore vcore 0 pwl 0 {vcore} 30n {vcore} 32n {vcore-0.09}

* static controls through a source impedance
ven en_s 0 {vdd}
ren en_s en 1k
vs0 s0_s 0 0
rs0 s0_s s0 1k
vs1 s1_s 0 0
rs1 s1_s s1 1k
vctl vctrl_s 0 {vdd/2}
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

* div16's input buffer alone, its first stage's clock gates and wire on ckd.
* the stages behind the buffer switch at every step and do not move the ring.
xdiv ck ckd vdda 0 div16_input
cw_ckd ckd 0 7f
cload clk_out 0 100f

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

* band search: the period grows with the band, so bisect for the band
* nearest 1.25 ns at mid window
let low = 0
let high = 63
while high - low > 1
  let band = floor((low + high)/2)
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
  * a band of two periods under 2.5 ns rises for the fifth time by about 6 ns,
  * so one that has not done so by 9 ns is slow and needs no measure
  tran 25p 9n
  let count = length(time)
  let last = count - 1
  let before = count - 2
  let up = v(ck) gt 0.8
  let rises = floor(mean(up[1,last] gt up[0,before])*last + 0.5)
  let tcycle = 1
  if rises >= 5
    meas tran tcycle trig v(ck) val=0.8 rise=3 targ v(ck) val=0.8 rise=5
  end
  set cycle = $&tcycle
  setplot const
  destroy all
  if $cycle < 2.5e-9
    let low = band
  else
    let high = band
  end
end

* droop run at the band whose period is at or just above 1.25 ns
let band = high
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
echo "droop band $&band"
tran 25p 40n
wrdata droop.txt v(clk_out) v(ck)
quit
.endc

.end
