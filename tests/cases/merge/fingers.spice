* two stages, drawn as fingers
.subckt pair in mid out vdd vss
X0 mid in vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.1 as=0.3 ps=2.6 w=1 l=0.15
X1 vss in mid vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.1 as=0.6 ps=4.0 w=1 l=0.15
X2 mid in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=2 l=0.15
X3 out mid vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1 l=0.15
X4 out mid vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1 l=0.15
X5 out mid vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1 l=0.3
X6 mid vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 mid vss 1.5e-15
.ends
