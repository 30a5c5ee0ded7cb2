* lpf

.subckt lpf in out vss

* first section
xr1 in mid vss sky130_fd_pr__res_high_po_0p69 l=41.5 $ about 20 kohm, 45 times the detector's drive resistance
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8 $ 0.72 pF, corner near 11 MHz with xr1

* second section
* r2 is three units of r1 in series, so the ratio holds over corners and r2 loads c1 lightly
xr2a mid m2a vss sky130_fd_pr__res_high_po_0p69 l=41.5 $ unit of r1
xr2b m2a m2b vss sky130_fd_pr__res_high_po_0p69 l=41.5 $ unit of r1
xr2c m2b out vss sky130_fd_pr__res_high_po_0p69 l=41.5 $ unit of r1
xc2 out vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 $ 0.24 pF, a third of c1 for the same corner, and large against the fine switches' gate kickback

.ends
