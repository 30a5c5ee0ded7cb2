* div16: four tspc toggle stages on vdda

.subckt div16 ck div div4 vdda vss

* input buffer
xin ck ckd vdda vss div16_input

* ripple chain
x1 ckd q1 vdda vss div16_first_stage
x2 q1 q2 vdda vss div16_stage
x3 q2 q3 vdda vss div16_stage
x4 q3 q4 vdda vss div16_last_stage

* output driver
xpout div q4b vdda vdda sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ narrowed from 1.68, trims div's duty to 50%
xnout div q4b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharp falling edge into the detector
xpmid q4b q4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, with xnmid holds div's duty within 0.1 point from ss to ff
xnmid q4b q4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong pull-down, with xpmid holds div's duty within 0.1 point from ss to ff

* div4 driver
xp4a q2b q2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the second stage
xn4a q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the second stage
xp4b div4 q2b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the logic's counter input and its wire
xn4b div4 q2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the logic's counter input and its wire
.ends

.subckt div16_first_stage ck q vdda vss

* input latch
xp1 a qb vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, 2.2 GHz at ff
xp2 x ck a vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, 2.2 GHz at ff
xn1 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single pull-down

* precharge and evaluate
xp3 y ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a cycle
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xn3 b ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down

* output latch
xp4 qb y vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives feedback and inverter
xn4 qb ck c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xn5 c y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down

* output inverter
xpq q qb vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clocks the next stage
xnq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocks the next stage
.ends

.subckt div16_stage ck q vdda vss

* every device here is 0.3 um long to cut leakage, because the dynamic nodes float for up to
* half a period of ck/4. at minimum length stage 3 lost count below 200 MHz at ff, 125 C.

* input latch
xp1 a qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ series pull-up, wider
xp2 x ck a vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ series pull-up, wider
xn1 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* precharge and evaluate
xp3 y ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xn3 b ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* output latch
xp4 qb y vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives feedback and inverter
xn4 qb ck c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xn5 c y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* output inverter
xpq q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocks the next stage
xnq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocks the next stage
.ends

.subckt div16_last_stage ck q vdda vss

* stage 3 resized at the same 0.3 um length, so that q rises and falls equally late after ck
* rises. the fall goes through three gates (y, qb, q) and the rise through two (qb, q), so with
* stage 3's sizes div stayed high 0.6% of a period too long.

* input latch
xp1 a qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as stage 3
xp2 x ck a vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as stage 3
xn1 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* precharge and evaluate
xp3 y ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled, pulls y down early on the falling path
xn3 b ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled, pulls y down early on the falling path

* output latch
xp4 qb y vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider, raises qb early on the falling path
xn4 qb ck c vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.3 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ wider than stage 3, so qb falls as early with the drawn wiring on it (about 6 fF)
xn5 c y vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.3 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ wider than stage 3, so qb falls as early with the drawn wiring on it (about 6 fF)

* output inverter
xpq q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, slows the rise to match the fall
xnq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled, speeds the fall
.ends

.subckt div16_input ck ckd vdda vss
xpin ckb ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the ring tap
xnin ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the ring tap
xpck ckd ckb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the first stage clock gates
xnck ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the first stage clock gates
.ends
