* bias

.subckt bias en vbp vdda vss

* enable inverter
xinvp en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static load
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static load

* switches
xtop top en_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on-resistance under 1% of the upper leg
xbottom bottom en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ on-resistance under 1% of the lower leg
xpullup vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds the header off

* divider
* vbp is set by a ratio of seven equal units, so it follows vdda and not the sheet resistance
xr1 top n1 vss sky130_fd_pr__res_high_po_0p69 l=6 $ unit of about 3.4 kohm, 77 uA in the string
xr2 n1 n2 vss sky130_fd_pr__res_high_po_0p69 l=6 $ unit
xr3 n2 n3 vss sky130_fd_pr__res_high_po_0p69 l=6 $ unit
xr4 n3 n4 vss sky130_fd_pr__res_high_po_0p69 l=6 $ unit
xr5 n4 vbp vss sky130_fd_pr__res_high_po_0p69 l=6 $ unit
xr6 vbp n6 vss sky130_fd_pr__res_high_po_0p69 l=6 $ unit
xr7 n6 bottom vss sky130_fd_pr__res_high_po_0p69 l=6 $ unit

* decoupling
xdecap vbp vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF holds the header's gate kickback under 5 mV

.ends
