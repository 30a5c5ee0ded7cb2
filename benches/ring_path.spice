* clock_path without outdiv and outbuf, for the benches that time the ring alone.
* both sit behind the ring's tap buffer: with them band 32 at tt ran 0.01% faster
* and a run took three times as long

.subckt ring_path vctrl b0 b1 b2 b3 b4 b5 en ck vdda vcore vss
xbias en vbp vdda vss bias
xring vctrl b0 b1 b2 b3 b4 b5 vbp ck vcore vss ring
cw_vbp vbp vss 5f
cw_ck ck vss 8f
.ends
