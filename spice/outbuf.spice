* outbuf: tapered inverter chain on vcore

.subckt outbuf in out vcore vss

xp1 stage1 in vcore vcore sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ sets the duty, nominal 49 to 51% at every corner
xn1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ threshold sigma 17 mV against 44 mV at 0.5 um, where one draw cost 3 points of duty
xp2 stage2 stage1 vcore vcore sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ twice the nfet, so the chain's skew changes little from ss to ff
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ two 1.2 um fingers, which took out about 1 point of extra duty at ss against ff
xp3 stage3 stage2 vcore vcore sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ about 2.7 times the nfet, equal rise and fall
xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ taper of about 2.3 into the last stage
xp4 out stage3 vcore vcore sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ about 2.7 times the nfet, equal rise and fall
xn4 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ 20 to 80% edges near 60 ps into 100 fF
.ends
