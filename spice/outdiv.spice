* outdiv: divide by 1, 2 or 4 with retimed selects

.subckt outdiv ck en s0 s1 out vdda vss

* clock buffer
* ck_b carries most of the gate width that the earlier divider put on ck, so the ring's tap
* sees about the same load. clk and clk_n each run the length of the enable flops
xpck1 ck_b ck vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clk inverter and the enable slaves, about the earlier load on the ring tap
xnck1 ck_b ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clk inverter and the enable slaves, about the earlier load on the ring tap
xpck2 clk ck_b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ counter, qualifier, enable flops and about 50 fF of wiring
xnck2 clk ck_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ counter, qualifier, enable flops and about 50 fF of wiring
xpck3 clk_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ enable flops and about 40 fF of wiring
xnck3 clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ enable flops and about 40 fF of wiring

* first counter bit, tspc toggle at minimum length for the full ring rate
xpc0a c0_a toggle0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, 2.2 GHz at ff
xpc0b c0_x clk c0_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, 2.2 GHz at ff
xnc0a c0_x toggle0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single pull-down
xpc0c c0_y clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a cycle
xnc0b c0_y c0_x c0_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xnc0c c0_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xpc0d toggle0 c0_y vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ count0 inverter and the qualifier gate
xnc0d toggle0 clk c0_c vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pull-down
xnc0e c0_c c0_y vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stacked pull-down
xpc0o count0 toggle0 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second bit, divide by 2 gate and about 20 fF of wiring, so that count0 falls early after ck rises
xnc0o count0 toggle0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ second bit, divide by 2 gate and about 20 fF of wiring, so that count0 falls early after ck rises

* second counter bit, toggled by the rise of count0, so the count runs 00, 11, 10, 01
xpc1a c1_a toggle1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, as the first bit
xpc1b c1_x count0 c1_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, as the first bit
xnc1a c1_x toggle1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single pull-down
xpc1c c1_y count0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a cycle
xnc1b c1_y c1_x c1_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xnc1c c1_b count0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xpc1d toggle1 c1_y vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the count1 inverter
xnc1d toggle1 count0 c1_c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xnc1e c1_c c1_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xpc1o count1 toggle1 vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ divide by 4 gate, qualifier, synchroniser clock and about 60 fF of wiring
xnc1o count1 toggle1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ divide by 4 gate, qualifier, synchroniser clock and about 60 fF of wiring
xinvc1 count1 count1_b vdda vss outdiv_inv

* enable inverse
xinven en en_b vdda vss outdiv_inv

* select synchroniser on the fall of count1, set to 11 while en is low
* count1 falls just after the qualifier has sampled at the start of count 01, so the pair and its
* compare have four ck periods to settle before the next sample. a pair is taken once meta and
* sample agree, so after en rises out stays low until the pins have been read twice
xmeta0 s0 meta0 meta0_b count1_b count1 en en_b vdda vss outdiv_sync
xmeta1 s1 meta1 meta1_b count1_b count1 en en_b vdda vss outdiv_sync
xsample0 meta0 sample0 sample0_b count1_b count1 en en_b vdda vss outdiv_sync
xsample1 meta1 sample1 sample1_b count1_b count1 en en_b vdda vss outdiv_sync
xdiffer0 meta0 meta0_b sample0 unstable0 vdda vss outdiv_xor
xdiffer1 meta1 meta1_b sample1 unstable1 vdda vss outdiv_xor
xstable unstable0 unstable1 stable vdda vss outdiv_nor

* decode of the sample pair, low for the selected path, 11 selects nothing
* meta changes on the fall of count1 just after the qualifier has found meta and sample equal,
* and sample then takes that same pair, so only a pair read twice reaches the enable flops
xdecode1 sample1_b sample0_b select1_b vdda vss outdiv_decode
xdecode2 sample1_b sample0 select2_b vdda vss outdiv_decode
xdecode4 sample1 sample0_b select4_b vdda vss outdiv_decode

* load qualifier, a cycle ahead: armed is high through count 01, the cycle before 00
* the count before 01 is 10, which count1 and toggle0 decode with a whole cycle to settle, so
* the ripple of the second bit never reaches the enable flops
xpq1 ready_b count1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a cycle to settle
xpq2 ready_b toggle0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a cycle to settle
xpq3 ready_b stable vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a cycle to settle
xnq1 ready_b count1 ready_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xnq2 ready_m1 toggle0 ready_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xnq3 ready_m2 stable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xpqa q_a ready_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, as the counter
xpqb q_x clk q_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-up, as the counter
xnqa q_x ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ single pull-down
xpqc q_y clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a cycle
xnqb q_y q_x q_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xnqc q_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xpqd armed q_y vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ one flop input beside it
xnqd armed clk q_c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down
xnqe q_c q_y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down

* load, armed passed by a latch that is open while ck is low, so load rises in the low half of
* count 01 and falls in the low half of 00. the muxes and masters of the enable flops then have a
* whole cycle to settle, and load falls only after they have closed on the fall in 00. armed comes
* a cycle early because on the drawn wiring at ss it settles about 565 ps after ck rises, after
* the fall half a cycle on
* armed floats while ck is low, so a gate reads it before the open latch can share its charge
xparmed armed_b armed vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the latch
xnarmed armed_b armed vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the latch
xretime armed_b load_b load clk clk_n vdda vss outdiv_retime

* enable flops on the fall of ck, loaded in count 00 while every path clock is low
* their storage nodes are brought out so that a testbench can force them by one name
xenable1 select1_b enable1 enable1_master enable1_slave load load_b clk clk_n ck_b en vdda vss outdiv_enable
xenable2 select2_b enable2 enable2_master enable2_slave load load_b clk clk_n ck_b en vdda vss outdiv_enable
xenable4 select4_b enable4 enable4_master enable4_slave load load_b clk clk_n ck_b en vdda vss outdiv_enable


* divide by 2 and 4 gates
xpath2 count0 enable2 path2 vdda vss outdiv_nand
xpath4 count1 enable4 path4 vdda vss outdiv_nand

* divide by 1 gate, sized for equal rise and fall delay from ck to out
xpp1a path1 ck vdda vdda sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matches the ck fall delay
xpp1b path1 enable1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xnp1a path1 ck mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the ck rise delay
xnp1b mid1 enable1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the ck rise delay

* output nand
xpo1 out path1 vdda vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ matches the stacked fall
xpo2 out path2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ divided paths, early fall after ck rises
xpo4 out path4 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ divided paths, early fall after ck rises
xno1 out path1 mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xno2 mid2 path2 mid4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xno4 mid4 path4 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series

.ends

.subckt outdiv_enable select_b q master slave load load_b clk clk_b early en vdda vss

* the select line is long and its gate weak, so it is buffered here before the mux and master
xpd d select_b vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ charges the mux and master
xnd d select_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ charges the mux and master

* next state, the select in count 00 and q otherwise
xpl next load_b d vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ passes the select
xnl next load d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ passes the select
xph next load q vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ holds q
xnh next load_b q vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ holds q

* master, open while ck is high
* en clears it through the nand. while ck is high q clears at the next fall, and while ck is low,
* or stopped low, at once through the open slave, so a fall of en late in the low half of ck
* races the next rise
xpm master clk_b next vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ master gate
xnm master clk next vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ master gate
xpn1 master_b master vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the slave
xpn2 master_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static input
xnn1 master_b master nand_m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xnn2 nand_m en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xpmi master_f master_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, so that the open gate wins at once
xnmi master_f master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, so that the open gate wins at once
xpmf master clk master_f vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, so that the open gate wins at once
xnmf master clk_b master_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, so that the open gate wins at once

* slave, open while ck is low
* its nfet takes ck_b, two stages ahead of clk_n, so that the enables settle early in the low half
* of ck at ss. the master is still open for that while, but its input is steady then
xps slave clk master_b vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets q well inside the low half of ck
xns slave early master_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets q well inside the low half of ck
xpq q slave vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ path gate and about 35 fF of wiring
xnq q slave vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ path gate and about 35 fF of wiring
xpsi slave_f q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, so that the open gate wins at once
xnsi slave_f q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, so that the open gate wins at once
xpsf slave clk_b slave_f vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, so that the open gate wins at once
xnsf slave clk slave_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, so that the open gate wins at once
.ends

.subckt outdiv_retime d q qb clk clk_b vdda vss

* latch, open while ck is low
xpt pass clk d vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latch gate
xnt pass clk_b d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latch gate
xpk pass clk_b q vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, so that the open gate wins at once
xnk pass clk q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, so that the open gate wins at once
xpb qb pass vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, six mux gates, the q inverter and about 30 fF of wiring
xnb qb pass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, six mux gates, the q inverter and about 30 fF of wiring
xpq q qb vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ load_b, six mux gates and about 25 fF of wiring
xnq q qb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ load_b, six mux gates and about 25 fF of wiring
.ends

.subckt outdiv_sync d q qb clk clk_b en en_b vdda vss

* master, open while clk is low
xpm master clk d vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, counter rate
xnm master clk_b d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, counter rate
xpn1 nor_m master vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xpn2 master_b en_b nor_m vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xnn1 master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnn2 master_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpmi master_f master_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xnmi master_f master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xpmf master clk_b master_f vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xnmf master clk master_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper

* slave, open while clk is high
xps slave clk_b master_b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, counter rate
xns slave clk master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, counter rate
xpo1 q slave vdda vdda sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the decode and compare
xpo2 q en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xno1 q slave nand_m vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
xno2 nand_m en vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
xpsi slave_f q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xnsi slave_f q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xpsf slave clk slave_f vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xnsf slave clk_b slave_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xpi qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the compare draws its current from qb
xni qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the compare draws its current from qb
.ends

.subckt outdiv_decode a b y vdda vss
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, counter rate
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, counter rate
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, counter rate
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, counter rate
.ends

.subckt outdiv_xor a a_b b y vdda vss

* pass b while a is low
xpt y a b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, counter rate
xnt y a_b b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, counter rate

* invert b while a is high, powered from a and a_b
xpi y b a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, counter rate
xni y b a_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, counter rate
.ends

.subckt outdiv_inv a y vdda vss
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt outdiv_nor a b y vdda vss
xpa mid a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, counter rate
xpb y b mid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, counter rate
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt outdiv_nand a b y vdda vss
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ counter input, about 15 fF of wiring
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, counter nearest the output
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
.ends
