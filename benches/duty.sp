duty at divide-by-1 through outdiv and outbuf

.include benches/top_wires.spice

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
xdiv ck div div4 vdda 0 div16
cload clk_out 0 100f

.ic v(xpath.xring.n1)=0 v(xpath.xring.n2)={vcore} v(xpath.xring.n3)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* the operating point fails at ff, -40 C, in some mismatch samples, where plates
* behind off switches nearly float. 1 Tohm on every node was not enough for
* samples 5 and 15 there, whose starts then ran on without end; 1 Gohm, which
* draws under 2 nA a node, lets every sample converge.
option klu gmin=1e-10 rshunt=1e9

let vd = @vdda[dc]

* the duty is worst at the ends of the range: the band centred nearest
* 896 MHz with vctrl at vdda/6 (ss is high there), and the band centred
* nearest 704 MHz with vctrl at 5 vdda/6 (ff is low there). the period is
* close to linear in the band, so both bands come from bands 0 and 63.
let tcycle = 0
tran 20p 7n
meas tran tcycle trig v(ck) val=0.8 rise=3 targ v(ck) val=0.8 rise=5
set cycle = $&tcycle
setplot const
destroy all
let fast = $cycle/2

alter vb0 dc = vd
alter vb1 dc = vd
alter vb2 dc = vd
alter vb3 dc = vd
alter vb4 dc = vd
alter vb5 dc = vd
let tcycle = 0
tran 40p 20n
meas tran tcycle trig v(ck) val=0.8 rise=3 targ v(ck) val=0.8 rise=5
set cycle = $&tcycle
setplot const
destroy all
let slow = $cycle/2

let high = floor(63*(1/896e6 - fast)/(slow - fast) + 0.5)
let low = floor(63*(1/704e6 - fast)/(slow - fast) + 0.5)
let high = max(0, min(63, high))
let low = max(0, min(63, low))

let run = 1
while run <= 2
  if run = 1
    let band = high
    let vc = vd*3/18
  else
    let band = low
    let vc = vd*15/18
  end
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
  alter vctl dc = vc
  echo "duty run $&run band $&band vctrl $&vc"

  * outdiv can take up to about ten cycles after start-up before it passes
  * the clock at divide-by-1, so allow 20 ns to settle, then about 20 cycles
  tran 25p 50n
  set file = duty_{$&run}.txt
  wrdata $file v(clk_out)
  setplot const
  destroy all
  let run = run + 1
end
quit
.endc

.end
