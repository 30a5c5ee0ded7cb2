# ref_rx: feedback device below the minimum width

The first threshold sweep used a 0.3 um NMOS feedback device in the Schmitt stage. ngspice stopped with "could not find a valid modelname", because nfet_01v8 has no model bin below 0.42 um. The feedback NMOS is now 0.42 um and the stack NMOS were widened to 1.2 um, which keeps the rising threshold near 1.04 V at tt.
