* elkdroopclock analog top

.subckt clock_path vctrl b0 b1 b2 b3 b4 b5 en s0 s1 ck clk_out vdda vcore vss
xbias en vbp vdda vss bias
xring vctrl b0 b1 b2 b3 b4 b5 vbp ck vcore vss ring
xodiv ck en s0 s1 odiv_out vdda vss outdiv
xobuf odiv_out clk_out vcore vss outbuf

.ends

.subckt elkdroopclock ref_in b0 b1 b2 b3 b4 b5 hold en s0 s1 clk_out ref_clk div_clk div4 lo hi vctrl vdda vcore vss
xrx ref_in ref_clk vdda vss ref_rx
xpd ref_clk div_clk hold pd_out vdda vss xor_pd
xlf pd_out vctrl vss lpf
xpath vctrl b0 b1 b2 b3 b4 b5 en s0 s1 ck clk_out vdda vcore vss clock_path
xdiv ck div_clk div4 vdda vss div16
xwin vctrl en lo hi vdda vss vwin

.ends
