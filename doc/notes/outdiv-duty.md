# outdiv: divide-by-1 duty skewed by the output path

The first sizing of the divide-by-1 path used a 1.0 um PMOS in both the ck gate (NAND2) and the output NAND3, and a PMOS to NMOS ratio of 2.3 in outbuf. A scratch transient of outdiv and outbuf into 100 fF at 800 MHz, tt, with ck from a two-inverter buffer on vcore, gave 48.7% duty at clk_out against 50.4% at ck. Per-stage delays showed the ck rising to clk_out rising path 22 ps slower than the falling path, mostly in the NAND3 rise (60 ps against 40 ps fall) and about 6 ps in each outbuf stage.

The ck gate PMOS is now 1.6 um, the NAND3 PMOS on the divide-by-1 input 2.2 um, and the outbuf ratio about 2.7. In the same scratch transient at 896 MHz the duty moves from ck to clk_out by +0.2% at tt, -0.2% at ss (125 C) and -0.2% at ff (-40 C). Sixteen mismatch samples (eight tt_mm, four ss_mm, four ff_mm) moved it by -1.4% to +0.3%.
