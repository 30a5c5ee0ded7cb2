* development only: behavioural stand-ins for closing the loop before the
* transistor blocks are swapped in. never used by a signoff bench and never
* the source of a figure.

.subckt ref_rx_standin in out vdda vss
bout out vss v = v(vdda,vss)/2*(1+tanh(20*(v(in,vss)/v(vdda,vss)-0.5)))
.ends

.subckt xor_pd_standin ref fb hold out vdda vss
.param rout=2k
bx x vss v = v(vdda,vss)*(v(r)+v(f)-2*v(r)*v(f))
br r vss v = min(max(v(ref,vss)/v(vdda,vss),0),1)*(1-min(max(v(hold,vss)/v(vdda,vss),0),1))
bf f vss v = min(max(v(fb,vss)/v(vdda,vss),0),1)
rout x out {rout}
.ends

.subckt lpf_standin in out vss
.param r1=30k c1=0.48p r2=100k c2=0.145p
r1 in mid {r1}
c1 mid vss {c1}
r2 mid out {r2}
c2 out vss {c2}
.ends

.subckt bias_standin en vbp vdda vss
bvbp vbp vss v = v(en,vss) > v(vdda,vss)/2 ? 0.5 : v(vdda,vss)
.ends

* frequency law f = fcode*(1 - kfrac*(vctrl - vdda/2)), period linear in code
.subckt ring_standin vctrl b0 b1 b2 b3 b4 b5 vbp ck vcore vss
.param tfast=0.8n span=1.5 kfrac=0.05 ph0=0
bcode code vss v = (v(b0,vss)+2*v(b1,vss)+4*v(b2,vss)+8*v(b3,vss)+16*v(b4,vss)+32*v(b5,vss))/v(vcore,vss)
bph vss ph i = 1n*(1-{kfrac}*(v(vctrl,vss)-0.9))/({tfast}*(1+{span}*floor(v(code,vss)+0.5)/63))
cph ph vss 1n
bck ck vss v = v(vcore,vss)/2*(1+tanh(20*sin(2*pi*v(ph,vss))))
.ic v(ph)={ph0}
* the loop bench's start-up conditions land here
rn1 n1 vss 1meg
rn2 n2 vss 1meg
rn3 n3 vss 1meg
.ends

.subckt div16_standin ck div vdda vss
aadc [ck] [ckd] adc16
adiv ckd divd fdiv16
adac [divd] [divv] dac16
bdiv div vss v = v(divv)*v(vdda,vss)
.model adc16 adc_bridge(in_low=0.8 in_high=1.0)
.model fdiv16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1e-10 fall_delay=1e-10)
.model dac16 dac_bridge(out_low=0 out_high=1 t_rise=5e-11 t_fall=5e-11)
.ends

.subckt outdiv_standin ck en s0 s1 out vdda vss
bout out vss v = v(ck,vss)*v(vdda,vss)/max(v(vdda,vss),1e-3)
.ends

.subckt outbuf_standin in out vcore vss
bout out vss v = min(v(in,vss),v(vcore,vss))
.ends
