* outdiv: divide by 1, 2 or 4 with retimed selects

.subckt outdiv ck s0 s1 out vdda vss

* clock buffer
xpck1 ck_b ck vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same load on the ring tap as the earlier divider
xnck1 ck_b ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same load on the ring tap as the earlier divider
xpck2 clk ck_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ short counter delay
xnck2 clk ck_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short counter delay

* first counter bit, tspc toggle at minimum length for the full ring rate
xpc0a c0_a toggle0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, 2.2 GHz at ff
xpc0b c0_x clk c0_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, 2.2 GHz at ff
xnc0a c0_x toggle0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single pull-down
xpc0c c0_y clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a cycle
xnc0b c0_y c0_x c0_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xnc0c c0_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xpc0d toggle0 c0_y vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short counter delay
xnc0d toggle0 clk c0_c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xnc0e c0_c c0_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xpc0o count0 toggle0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clocks the second bit
xnc0o count0 toggle0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocks the second bit

* second counter bit, toggled by the rise of count0
* count1 then changes only while count0 is high, so its later edge never reaches the window gate
xcount1 toggle1 toggle1 count0 vdda vss outdiv_flop
xpc1o count1 toggle1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clocks four select flops
xnc1o count1 toggle1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocks four select flops

* select synchroniser on count1
* the selects are sampled once every four ck cycles, and the window reads meta 3.5 cycles
* after it was taken, which leaves a metastable meta that long to settle
xmeta0 s0 meta0_b count1 vdda vss outdiv_flop
xmeta1 s1 meta1_b count1 vdda vss outdiv_flop
xinvmeta0 meta0_b meta0 vdda vss outdiv_inv
xinvmeta1 meta1_b meta1 vdda vss outdiv_inv
xsample0 meta0_b sample0 count1 vdda vss outdiv_flop
xsample1 meta1_b sample1 count1 vdda vss outdiv_flop

* compare the last two samples
xdiffer0 meta0 meta0_b sample0 unstable0 vdda vss outdiv_xor
xdiffer1 meta1 meta1_b sample1 unstable1 vdda vss outdiv_xor

* load window, ck low in count 00 with a steady pair
* ready settles a cycle ahead, so ck_b and toggle0 time the window. ck_b is used instead of clk,
* because the codes and enable1 must settle before ck rises, also at ss, -40 C
* toggle0 is the complement of count0 straight from the flop, which saves a stage here
xprd1 ready_1 unstable0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, a cycle to settle
xprd2 ready_2 unstable1 ready_1 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, a cycle to settle
xprd3 ready count1 ready_2 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, a cycle to settle
xnrd1 ready unstable0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnrd2 ready unstable1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnrd3 ready count1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xwindow ck_b toggle0 ready load_b vdda vss outdiv_nand3
xinvload load_b load vdda vss outdiv_inv

* code latches, loaded from meta, which equals sample inside the window
xcode0 meta0 code0 code0_b load load_b vdda vss outdiv_latch
xcode1 meta1 code1 code1_b load load_b vdda vss outdiv_latch

* decode, 11 enables nothing
xpe1a enable1_m code1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pull-up, settles inside the window
xpe1b enable1 code0 enable1_m vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pull-up, settles inside the window
xne1a enable1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xne1b enable1 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* divide by 2 and 4 gates, the counter input sits next to the output
xpath2 count0 code1_b code0 path2 vdda vss outdiv_nand3
xpath4 count1 code1 code0_b path4 vdda vss outdiv_nand3

* divide by 1 gate, sized for equal rise and fall delay from ck to out
xpp1a path1 ck vdda vdda sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matches the ck fall delay
xpp1b path1 enable1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xnp1a path1 ck mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the ck rise delay
xnp1b mid1 enable1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the ck rise delay

* output nand
xpo1 out path1 vdda vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ matches the stacked fall
xpo2 out path2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divided paths, duty not critical
xpo4 out path4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divided paths, duty not critical
xno1 out path1 mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xno2 mid2 path2 mid4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xno4 mid4 path4 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series

* wire loads, estimated
cw_clk clk vss 2f
cw_count0 count0 vss 2f
cw_count1 count1 vss 4f
cw_out out vss 2f
.ends

.subckt outdiv_flop d qb clk vdda vss

* every device is 0.3 um long to cut leakage, because the nodes float for up to half a period
* of ck/4 (6.7 ns with ck at 300 MHz)

* input latch
xp1 a d vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ series pull-up, wider
xp2 x clk a vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ series pull-up, wider
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* precharge and evaluate
xp3 y clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xn3 b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* output stage
xp4 qb y vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider, drives up to five gates
xn4 qb clk c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xn5 c y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
.ends

.subckt outdiv_xor a a_b b y vdda vss

* pass b while a is low
xpt y a b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow path
xnt y a_b b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow path

* invert b while a is high, powered from a and a_b
xpi y b a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow path
xni y b a_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow path
.ends

.subckt outdiv_latch d q qb en en_b vdda vss

* open while en is high
xnt q en d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpt q en_b d vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpi qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the decode
xni qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the decode

* keeper, off while open
xpk1 keep_p qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpk2 q en keep_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnk2 q en_b keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnk1 keep_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt outdiv_inv a y vdda vss
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt outdiv_nand3 a b c y vdda vss
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ logic at ck rate
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xpc y c vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xna y a mid_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xnb mid_a b mid_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xnc mid_b c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
.ends
