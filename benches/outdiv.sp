outdiv bench, selects changed at random phases of an 896 MHz clock

.param fck=896e6
.param tck={1/fck}
.options method=trap

vdda vdda 0 {vdd}
vcore vcore 0 {vcore}

* ring clock
vclock clock_source 0 pulse(0 {vcore} 0.3n 60p 60p {tck/2-60p} {tck})
rclock clock_source ck 200

* register outputs
* the change times are drawn uniformly 16 to 24 ns apart (python random, seed 1116), so they land
* at arbitrary phases of ck. where both bits change, s1 moves by a skew of up to 1 ns either way.
* every ordered transition among 00, 01, 10 and 11 comes first, and from 279 ns only 01 and 10 alternate
vs0 s0_source 0 pwl(
+ 0 0  42.444n 0  42.544n {vdd}  61.922n {vdd}
+ 62.022n 0  83.659n 0  83.759n {vdd}  99.701n {vdd}
+ 99.801n 0  151.056n 0  151.156n {vdd}  213.237n {vdd}
+ 213.337n 0  235.212n 0  235.312n {vdd}  256.052n {vdd}
+ 256.152n 0  297.696n 0  297.796n {vdd}  320.142n {vdd}
+ 320.242n 0  343.763n 0  343.863n {vdd}  365.651n {vdd}
+ 365.751n 0  385.901n 0  386.001n {vdd}  402.719n {vdd}
+ 402.819n 0
+ )
vs1 s1_source 0 pwl(
+ 0 0  61.622n 0  61.722n {vdd}  98.985n {vdd}
+ 99.085n 0  116.774n 0  116.874n {vdd}  133.969n {vdd}
+ 134.069n 0  151.45n 0  151.55n {vdd}  174.477n {vdd}
+ 174.577n 0  190.72n 0  190.82n {vdd}  235.912n {vdd}
+ 236.012n 0  279.255n 0  279.355n {vdd}  298.696n {vdd}
+ 298.796n 0  319.142n 0  319.242n {vdd}  343.763n {vdd}
+ 343.863n 0  366.651n 0  366.751n {vdd}  384.901n {vdd}
+ 385.001n 0  403.219n 0  403.319n {vdd}
+ )
rs0 s0_source s0 1k
rs1 s1_source s1 1k

* en rises before ck starts
ven en 0 pwl(0 0 0.1n 0 0.2n {vdd})

xdiv ck en s0 s1 odiv_out vdda 0 outdiv
xbuf odiv_out clk_out vcore 0 outbuf

* loads
cw_odiv odiv_out 0 4f
cload clk_out 0 100f

.tran {tck/50} 422.7n 0 {tck/50}

.control
set wr_singlescale
set wr_vecnames
run
let out_ratio = v(clk_out)/v(vcore)
wrdata outdiv.dat out_ratio
.endc
