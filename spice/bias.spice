* bias

.subckt bias en vbp vdda vss

* reference
* vbp sits one pmos gate-source voltage below vdda, so the header's gate follows the pmos
* threshold over process and temperature. the narrow diode runs at about 0.75 V of overdrive,
* and the header, at the same length and threshold, gets the same overdrive plus vcore - vdda.
xdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same length as the header, minimum width for the highest overdrive at 20 to 40 uA
xres vbp bottom vss sky130_fd_pr__res_high_po_0p69 l=3.5 $ about 2.5 kohm, holds vbp near 0.1 V so the header keeps 0.56 V of overdrive at ss, -40 C
xbottom bottom en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops under 1 mV, cuts the current when en is low

* off state
xpullup vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbp to vdda, so the header is off

* decoupling
xdecap vbp vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF holds the header's gate kickback under 5 mV

.ends
