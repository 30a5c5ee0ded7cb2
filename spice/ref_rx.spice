* ref_rx

.subckt ref_rx in out vdda vss

* schmitt stage
xp1 p1 in vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ with xp3 sets the falling threshold
xp2 sx in p1 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xp1
xp3 p1 sx vss vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback, one sixth of the stack for about 0.12 V below mid-rail
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ with xn3 sets the rising threshold
xn2 sx in n1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches xn1
xn3 n1 sx vdda vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, minimum width for about 0.14 V above mid-rail

* output inverter
* one inversion after the schmitt stage keeps the reference's sense at out
xop out sx vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 70 ps edges into 10 fF
xon out sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 70 ps edges into 10 fF

.ends
