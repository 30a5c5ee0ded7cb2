* outdiv: divide by 1, 2 or 4 with retimed selects

.subckt outdiv ck s0 s1 out vdda vss

* clock buffer
xpck1 ck_b ck vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives both clock branches
xnck1 ck_b ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives both clock branches
xpck2 clk ck_b vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight flops and three latches
xnck2 clk ck_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ eight flops and three latches
xpck3 clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ eight flops and three latches
xnck3 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ eight flops and three latches

* the counter has its own clock branch, because the step from a divided path to the
* direct path shortens one low phase by the counter delay
xpck4 count_clk ck_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two flops
xnck4 count_clk ck_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two flops
xpck5 count_clkb count_clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two flops
xnck5 count_clkb count_clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two flops

* select synchroniser and history
xmeta0 s0 meta0 meta0_b clk clkb vdda vss outdiv_flop
xmeta1 s1 meta1 meta1_b clk clkb vdda vss outdiv_flop
xsample0 meta0 sample0 sample0_b clk clkb vdda vss outdiv_flop
xsample1 meta1 sample1 sample1_b clk clkb vdda vss outdiv_flop
xprevious0 sample0 previous0 previous0_b clk clkb vdda vss outdiv_flop
xprevious1 sample1 previous1 previous1_b clk clkb vdda vss outdiv_flop
xdiffer0 sample0 previous0 sample0_b previous0_b differ0 vdda vss outdiv_aoi22
xdiffer1 sample1 previous1 sample1_b previous1_b differ1 vdda vss outdiv_aoi22

* two-bit counter
xcount0 count0_b count0 count0_b count_clk count_clkb vdda vss outdiv_flop
xcount1 count1_next count1 count1_b count_clk count_clkb vdda vss outdiv_flop
xcarry count0 count1 count0_b count1_b count1_next vdda vss outdiv_aoi22

* load a steady pair in the last count
xlast count0 count1 not_last vdda vss outdiv_nand2
xload not_last differ0 differ1 load vdda vss outdiv_nor3
xload_b load load_b vdda vss outdiv_inv
xtake0 load sample0 take0 vdda vss outdiv_nand2
xkeep0 load_b code0 keep0 vdda vss outdiv_nand2
xnext0 take0 keep0 code0_next vdda vss outdiv_nand2
xtake1 load sample1 take1 vdda vss outdiv_nand2
xkeep1 load_b code1 keep1 vdda vss outdiv_nand2
xnext1 take1 keep1 code1_next vdda vss outdiv_nand2
xcode0 code0_next code0 code0_b clk clkb vdda vss outdiv_flop
xcode1 code1_next code1 code1_b clk clkb vdda vss outdiv_flop

* decode, 11 enables nothing
xenable1 code1 code0 enable1 vdda vss outdiv_nor2
xenable2 code1 code0_b enable2 vdda vss outdiv_nor2
xenable4 code1_b code0 enable4 vdda vss outdiv_nor2

* the latches open only while ck is low, so an enable changes in the low half of the
* count 00 cycle, where ck, count0 and count1 are all low
xgate1 enable1 gate1 clk clkb vdda vss outdiv_latch
xgate2 enable2 gate2 clk clkb vdda vss outdiv_latch
xgate4 enable4 gate4 clk clkb vdda vss outdiv_latch

* divide by 2 and 4 gates
xpath2 count0 gate2 path2 vdda vss outdiv_nand2
xpath4 count1 gate4 path4 vdda vss outdiv_nand2

* divide by 1 gate, sized for equal rise and fall delay from ck to out
xpp1a path1 ck vdda vdda sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matches the ck fall delay
xpp1b path1 gate1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xnp1a path1 ck mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the ck rise delay
xnp1b mid1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the ck rise delay

* output nand
xpo1 out path1 vdda vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ matches the stacked fall
xpo2 out path2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divided paths, duty not critical
xpo4 out path4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divided paths, duty not critical
xno1 out path1 mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xno2 mid2 path2 mid4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xno4 mid4 path4 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series

* wire loads, estimated
cw_clk clk vss 6f
cw_clkb clkb vss 4f
cw_out out vss 2f
.ends

.subckt outdiv_flop d q qb clk clkb vdda vss

* master, open while clk is low
xnm d clkb master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpm d clk master vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpmi master_b master vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave node
xnmi master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpmk1 master_k1 master_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xpmk2 master clkb master_k1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xnmk2 master clk master_k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xnmk1 master_k2 master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* slave, open while clk is high
xns master_b clk slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xps master_b clkb slave vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpsi q slave vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives up to four gates
xnsi q slave vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives up to four gates
xpqb qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to three gates
xnqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives up to three gates
xpsk1 slave_k1 q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xpsk2 slave clk slave_k1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xnsk2 slave clkb slave_k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xnsk1 slave_k2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
.ends

.subckt outdiv_latch d q clk clkb vdda vss

* open while clk is low
xnm d clkb hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpm d clk hold vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpi hold_b hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum inverter
xni hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xpk1 keep_p hold_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xpk2 hold clkb keep_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xnk2 hold clk keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xnk1 keep_n hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xpo q hold_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one gate
xno q hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one gate
.ends

.subckt outdiv_inv a y vdda vss
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic at ck rate
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt outdiv_nand2 a b y vdda vss
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ logic at ck rate
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ logic at ck rate
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stacked pull-down
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stacked pull-down
.ends

.subckt outdiv_nor2 a b y vdda vss
xpa mid a vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pull-up
xpb y b mid vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pull-up
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt outdiv_nor3 a b c y vdda vss
xpa mid_a a vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pull-up
xpb mid_b b mid_a vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pull-up
xpc y c mid_b vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pull-up
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt outdiv_aoi22 a1 a2 b1 b2 y vdda vss
xpa1 mid_p a1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up
xpa2 mid_p a2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up
xpb1 y b1 mid_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up
xpb2 y b2 mid_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up
xna1 y a1 mid_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked pull-down
xna2 mid_a a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked pull-down
xnb1 y b1 mid_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked pull-down
xnb2 mid_b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked pull-down
.ends
