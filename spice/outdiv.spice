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
xpc0d toggle0 c0_y vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ toggle0 rises inside the window at ss on the drawn wiring
xnc0d toggle0 clk c0_c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xnc0e c0_c c0_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xpc0o count0 toggle0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ second bit and about 17 fF of drawn wiring, light load on toggle0
xnc0o count0 toggle0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second bit and about 17 fF of drawn wiring, light load on toggle0

* second counter bit, toggled by the rise of count0
* count1 then changes only while count0 is high, so its later edge never reaches the window gate
* drawn like the first bit at minimum length, because the 0.3 um flop on the drawn wiring moved
* count1 to the end of the count0 high phase
xpc1a c1_a toggle1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, as the first bit
xpc1b c1_x count0 c1_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, as the first bit
xnc1a c1_x toggle1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single pull-down
xpc1c c1_y count0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a cycle
xnc1b c1_y c1_x c1_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xnc1c c1_b count0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xpc1d toggle1 c1_y vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the count1 inverter
xnc1d toggle1 count0 c1_c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xnc1e c1_c c1_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xpc1o count1 toggle1 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four select flops and about 40 fF of drawn wiring
xnc1o count1 toggle1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four select flops and about 40 fF of drawn wiring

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
* ready settles a cycle ahead and arm_b while ck is high, so ck alone times the window. ck drives
* the window gate itself, because the codes and enable1 must settle before ck rises, and on the
* drawn wiring the clock buffer and a nand with its inverter took most of the low half of ck
xprd1 ready_1 unstable0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, a cycle to settle
xprd2 ready_2 unstable1 ready_1 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, a cycle to settle
xprd3 ready count1 ready_2 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, a cycle to settle
xnrd1 ready unstable0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnrd2 ready unstable1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnrd3 ready count1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xparm1 arm_b toggle0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, settles while ck is high
xparm2 arm_b ready vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
xnarm1 arm_b toggle0 arm_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, settles while ck is high
xnarm2 arm_m ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, settles while ck is high
xpw2 load_1 arm_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, opens the window soon after ck falls
xpw1 load ck load_1 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, ck nearest the output
xnw1 load ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closes the window as ck rises
xnw2 load arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, changes while ck is high
xinvload load load_b vdda vss outdiv_inv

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
xnt q en d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets q on the drawn wiring inside the window
xpt q en_b d vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets q on the drawn wiring inside the window
xpi qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the decode
xni qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the decode

* keeper, off while open
xpk1 keep_p qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpk2 q en keep_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnk2 q en_b keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnk1 keep_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt outdiv_inv a y vdda vss
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ twice the nfet, drives meta or load over the drawn wiring
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives meta or load over the drawn wiring
.ends

.subckt outdiv_nand3 a b c y vdda vss
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ logic at ck rate
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xpc y c vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xna y a mid_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xnb mid_a b mid_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xnc mid_b c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
.ends
