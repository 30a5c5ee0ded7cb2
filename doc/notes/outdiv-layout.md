# outdiv: drawn wiring stops the select path

In attempts 1 to 4 the output divider was drawn by layout/outdiv.py as three bands stacked from the south edge, each a pfet row over an nfet row with its own vss rail at the bottom and vdda rail at the top. Every device is on its own diffusion. Source and drain nets run on metal2 tracks above the pfets and below the nfets, gate nets on two metal2 channels between the rows, and one metal3 link for each net joins its tracks in every band it reaches. The rails of the three bands are joined by metal3 straps at both sides of the cell.

| band | groups, west to east |
|---|---|
| south | first counter bit, clock buffer, divide by 1 gate, output nand, divide by 2 gate, meta0 and meta1 flops |
| middle | second counter bit and its count1 inverter, arm gate, window gate, load inverter, code latches, ready gate, meta inverters |
| north | divide by 4 gate, decode, sample0 and sample1 flops with their compare gates |

The pins were on metal3 at the south edge (ck at x = 12.35 um, out at 16.35 um, s0 at 21.95 um, s1 at 30.75 um). The outline was 37.35 x 56.61 um (2114 um2), and `signoff run signoff/outdiv.toml -j 1` passed DRC and LVS. Attempt 5 below replaces both the circuit and the drawing.

## Failure

The first drawing (117 x 24 um, one pfet row over one nfet row, devices 0.6 um apart) extracted 531 fF of wiring against the 10 fF of wire estimates in the schematic (`signoff extract signoff/outdiv.toml outdiv`). In a 60 ns transient of the extracted divider with outbuf (tt, ck from the tap buffer copy at 896 MHz), load never rose, so the code latches kept their power-up code 11 and out stayed low. The counter had slowed by a factor of about four against the schematic: toggle0 to count0 took 219 ps (44 ps in the schematic), count0 to toggle1 317 ps (88 ps) and toggle1 to count1 448 ps (132 ps). count1 then changed after count0 had fallen, so ready rose only at the end of the count 00 window.

A shorter floorplan does not remove the wiring. Every terminal reaches a metal2 track on a metal1 column, and the tracks lie 0.2 um apart, so most of the capacitance is to the rails, the wells and the neighbouring tracks. The three bands give 456 fF against 469 fF for the one-row drawing of attempt 3. The aim of about 150 fF needs shared diffusions and local wiring on li and metal1, which this drawing does not have.

## Attempts

Figures are from the extracted layout at tt unless stated. The transients were run on the extracted netlist (the select bench of `signoff sim signoff/outdiv.toml outdiv --corner tt -j 1`, or the same deck with the ss models on the tt extraction), except where a row names `signoff run`.

| attempt | change | result |
|---|---|---|
| 1 | load window and inverter next to the latches, one row | 863 fF of wiring, load never rises |
| 2 | second counter bit beside the first, select flops at the west end | 749 fF, count0 29 fF, count1 61 fF, load never rises |
| 3 | count0 driver 2.5/1.26 um, count1 driver 3/1.5 um, ready pull-ups 2 um, devices 0.4 um apart | 752 fF as first recorded, 469 fF (outdiv.wiring_fF) when its script was built and extracted again, count1 changes 0.18 ns before count0 falls, the select bench exits with an error at every corner |
| 4a | three bands of about 37 um | 447 fF, count0 16 fF, count1 39 fF, count1 still 0.13 ns before count0 falls, no select change reaches out |
| 4b | second counter bit drawn as the first (0.15 um devices), code latch pass gates 0.84/1.26 um, inverters 1.26/0.64 um | count1 0.83 ns before count0 falls, code0 now loaded, 16 runts at tt (shortest high 76 ps) |
| 4c | toggle0 pull-up 1.68 um, count0 driver back to 1.68/0.84 um | toggle0 reaches the window at ss, 24 runts at tt |
| 4d | window nand3 with 1.26 um nfets and a 1 um ck_b pfet | 16 runts at tt (shortest high 215 ps) |
| 4e | bands reordered so that the counter bits sit one over the other at the west end | 431 fF, 16 runts at tt (shortest high 278 ps) |
| 4f | window as a nor of ck and arm_b (nand of toggle0 and ready), so ck opens it through one gate | 456 fF. In `signoff run signoff/outdiv.toml -j 1`: 8 runts at tt (shortest high 416 ps), none at ff (569 ps), and at ss no select change reaches out |
| 4g | enable1 decoded from meta and held in a latch of its own | 16 runts at tt (361 ps), and at ss out stopped switching. Withdrawn |

With the drawing and schematic of 4f, select_runts was not met at tt and ss. Every runt is a short high phase at the first or last ck cycle of divide by 1. The window opens after ck falls, and the codes pass the latches, the decode and enable1 on nodes of 12 to 30 fF (code1 30 fF, code0 24 fF, enable1 13 fF), so enable1 changes after ck has risen again. At ss, count0 rises late enough that arm_b is still low when ck falls, so a second, shorter window opens in count 01. It does no harm while meta is steady, but it is a hazard.

A select path through the code latches and decode cannot settle within the low half of ck on this wiring, which led to the retimed select of attempt 5. The counter alone worked on the drawn wiring.

## Bench

The bench once read a start level a little below ground at ff (-93 uV) as a failed find and stopped. It now treats only its own sentinel as a failure.

benches/outdiv_select.sp took 113 s (tt), 123 s (ss) and 117 s (ff) of ngspice analysis time a corner on the extracted divider of attempt 3, and 119 s of CPU at tt on the drawing of 4f (`signoff sim`), so it is at the two-minute aim. In the last `signoff run`, beside DRC and other work on the machine, the corners took 189 s (tt), 217 s (ss) and 176 s (ff) of wall time. On the schematic divider at tt it printed runt_pulses = 0 with 736 phases, min_high_ps = 567.1 and min_low_ps = 546.5 (`signoff sim signoff/outdiv.toml outdiv --corner tt -j 1 --schematic`, before the sizes of attempt 3). With the schematic of 4f at tt it prints runt_pulses = 0 with 734 phases, min_high_ps = 566.2 and min_low_ps = 545.1 (the same command). The schematic was not run at ss or ff.

The select bench now also runs eight start-up cases after the select changes, one for each power-up state of the three enable flops. Each case forces the state with `.ic` on the flops' master, slave and output nodes, holds en low for 1 ns with ck stopped, starts ck at 2 ns with the pins at divide by 1, and drops en 20 ck periods later at k/8 of a period after a rise of ck. A crossing of out in the first five ck periods or a high or low phase under 0.4 of a period counts as a runt, and the runts of every case are added to runt_pulses (startup_runts prints their share). A case whose forced state does not show at time zero, that never reaches divide by 1, or that leaves out high after en falls stops the bench with an error. The cases add about 25% to the bench's time.

## Attempt 5: retimed select on shared diffusions

The select no longer passes latches and a decode inside the low half of ck. Each path has a static falling-edge flop of ck for its enable (enable1, enable2, enable4) with a two-way input mux. enable1 and enable2 lie beside the output gate, and enable4 beside count1. The mux takes the decoded select while load is high and the flop's own output otherwise, so the flops load only at the fall of ck in count 00, when ck, count0 and count1 are all low. The synchroniser (meta and sample flops, static, on count1) and the decode run at the counter's rate. en clears the enable flops through a nand in each master and sets the synchroniser to 11, so out stays low from power-up until a select pair has been read twice. The enable flops' storage nodes are ports of the flop subcircuit, so that the select bench can force them by one name on the schematic and on the extraction.

layout/outdiv.py draws two bands. Neighbouring devices of equal width that share a node lie on one diffusion, and a node between two gates that nothing else uses takes no contact. Contacts and gates reach horizontal metal1 tracks on local li columns. A net that appears in two channels of one band is joined by a metal2 line, and only nets that cross a rail or reach a pin use metal3. The south band holds the clock buffer, the first counter bit, the qualifier, the load latch, enable1, enable2, the divide-by-1 and divide-by-2 gates and the output gate. The north band holds the second bit, enable4 with the divide-by-4 gate, the synchroniser and the decode. `signoff run signoff/outdiv.toml -j 1 --only drc,lvs` passes on every drawing below.

| attempt | change | result |
|---|---|---|
| 5a | retimed circuit, qualifier a TSPC flop on the rise of ck that starts count 00, enable flops of minimum devices | 826 fF of wiring, out never switches at tt: clk rises about 300 ps after ck, load about 400 ps after ck, and the minimum mux could not move the master before ck fell |
| 5b | clock buffer of three stages (clk and clk_n), mux, master and output gates at 0.84 um, stronger decode | 891 fF, still no select change at tt: the decode line shared its charge with the mux and master and recovered over 500 ps |
| 5c | decode active low with a buffer in each enable flop; qualifier a cycle ahead (armed, high through count 01) and a falling-edge flop to give load | tt 40 runts (16 in the select changes, 24 at start-up, shortest high 399 ps), ss no select change reaches out. armed settles about 450 ps after ck rises at ss, too late for the fall half a cycle on |
| 5d | the falling-edge flop replaced by a latch open while ck is low, so load has from the fall in 01 to the fall in 00 | tt 16 runts, all at start-up (shortest high 453.8 ps, 698 phases), ss out stopped. armed floats while ck is low, and the open latch shared its charge, so load stayed high and the flops loaded at every fall |
| 5e | an inverter between armed and the latch; synchroniser flops with a driven inverse; synchroniser on the fall of count1 in place of its rise | on the rise, meta changed about 1.3 ns after count1 at tt and the qualifier sampled a stale compare. On the fall, the pair and its compare have four ck periods. Select bench at tt: out never crosses, because the enable master still missed the select |
| 5f | mux and master gates 1.26 um, keepers 0.42 um, clk_n driver 6/3 um, slave gates 1.26 um and output inverter 2.5/1.26 um | tt 9 runts (8 in the changes, shortest low 413 ps, 742 phases), ss 8 runts (shortest low 263.9 ps, 704 phases). Every runt is the low phase of a change from divide by 2 to divide by 1: count0 falls about 500 ps after ck rises at tt, and path2 and the output gate add 250 ps |
| 5g | divide by 1 started a cycle later through a second flop and an and gate | tt shortest high 329.5 ps and out high after en fell; the gate delays the stop of divide by 1 into the next high phase of ck. Withdrawn |
| 5h | count0 and count1 drivers, path2 and path4 nands and the output gate's divided-path pfets about twice as wide | tt no runt (746 phases, shortest high 559.2 ps, shortest low 549.7 ps), ss 25 runts (17 in the changes, 8 at start-up, shortest high 374.5 ps, one load missed) |
| 5i | the enable slaves' nfets on ck_b, two stages ahead of clk_n; ck_b's inverter 4/2 um | tt no runt (746 phases, shortest high 565.3 ps, shortest low 502.0 ps), ss 26 runts (shortest high 354.3 ps), ff 1 runt at start-up. On the schematic 16 start-up runts at tt and ss: meta changes on the fall of count1 just after the qualifier has found the pair steady, and the decode of meta then reaches the flops after one reading |
| 5j | the decode reads the sample pair, which takes the steady pair at that same fall | `signoff run signoff/outdiv.toml -j 2`: tt no runt (746 phases, shortest high 565.3 ps, shortest low 501.3 ps), ss 26 runts (17 in the changes, 9 at start-up, shortest high 351.9 ps, 744 phases), ff 1 runt at start-up |

The figures of 5a to 5i are from `signoff sim signoff/outdiv.toml outdiv --corner X -j 1` on the extraction of each drawing, those of 5j from `signoff run`. Drawing 5j is committed: 78.20 x 63.96 um (5002 um2), 259 transistors, 1010 fF of wiring in `signoff extract signoff/outdiv.toml outdiv`. The fast nets below are those of 5j.

### Fast nets

The aim was a few fF on each fast node. The shared diffusions removed most of the device area, but the channels still hold 10 to 13 tracks each, and a net that spans the enable flops runs the width of the band on two or three of them. The second column is the wiring that the drivers were sized for after 5a.

| net | sized for (fF) | extracted (fF) |
|---|---|---|
| ck | 10 | 6.8 |
| ck_b | 30 | 32.9 |
| clk | 50 | 65.8 |
| clk_n | 40 | 47.6 |
| toggle0 | 10 | 11.5 |
| count0 | 20 | 26.1 |
| count1 | 60 | 74.0 |
| armed | 10 | 9.1 |
| armed_b | 10 | 7.1 |
| load | 30 | 36.1 |
| load_b | 25 | 36.1 |
| next (enable1) | 10 | 14.3 |
| master (enable1) | 10 | 12.2 |
| master_b (enable1) | 10 | 13.5 |
| slave (enable1) | 10 | 12.1 |
| enable1 | 35 | 30.0 |
| enable2 | 35 | 38.0 |
| enable4 | 35 | 17.1 |
| path1 | 10 | 10.1 |
| path2 | 15 | 13.7 |
| path4 | 15 | 15.2 |
| out | 8 | 6.4 |

### Remaining failure

At ss the enables still change too late. An enable that turns on must be high before the next rise of ck, 558 ps after the fall that loads it, and at ss it is not. The first divide-by-1 high phase after a start-up is 360 ps long (5i), and the shortest high phase through the changes is 351.9 ps (5j). clk and clk_n carry 47 to 66 fF, so the flops see ck's fall 200 to 300 ps late. The next drawing must bring the clock nets under about 20 fF, by placing the three enable flops as one block with a single gate channel for the clocks, or by a channel router that puts a p gate and an n gate of the same net on one track.

In `signoff run signoff/outdiv.toml -j 2` on drawing 5j the row gives 0 runts at tt, 26 at ss and 1 at ff, so it stays open. The ff runt is a high phase of 426.4 ps in the start-up case whose en falls 0.75 of a period after a rise of ck. While ck is low the enable flops' slaves are open, so en's clear reaches enable1 at once and races the next rise of ck. en's clear must act only at a fall of ck while ck runs (en gated into the mux) and at once only while ck is stopped, which the present flop does not do.

On the schematic at the drawn sizes the select bench of 5j gives no runt at tt (744 phases, shortest high 568.1 ps, shortest low 545.6 ps), at ss (740 phases, 562.4 and 551.6 ps) or at ff (738 phases, 570.4 and 544.5 ps), start-up cases included, in `signoff sim signoff/outdiv.toml outdiv --corner X -j 1 --schematic`, and the main configuration, which still simulates the schematic, meets outdiv_shortest_phase and outdiv_skewed_swap at tt, ss and ff (539.1, 527.2 and 547.2 ps; 2226.9, 2225.3 and 2226.8 ps in `signoff sim signoff/elkdroopclock.toml outdiv --corner X -j 1`).

### Margin to the enable flops' setup at ss

A 30 ns deck on the extraction of drawing 5i at ss, whose path from armed to the enable flops is that of 5j (896 MHz, en rising at 0.4 ns, ck from 1 ns, s1 s0 = 01), built from the select bench's ss run folder and not committed, timed the first load of enable2. armed, the qualifier flop's output, crosses vdda/2 565 ps after ck rises, so it arrives after the fall of ck half a cycle on, and the falling edge that loads the enable flops comes 1116 ps after armed. The latch passes armed only once clk_n has risen, and load reaches the enable flops 406 ps before that falling edge. The enable flop's master then crosses 37 ps after clk falls, so the margin from ck's rise to the enable flops' setup is -37 ps: the master is still moving when it closes, and enable2 rises after the next rise of ck.

## Attempt 6: en's clear on a fall of ck

The ff runt of 5j came from en's clear, which reached the enables at once through the open slaves while ck was low. In attempt 6 en is held back until ck is high, so that the enables clear only at a fall of ck while ck runs. A second path clears them while ck is stopped. It is a weak long pfet (0.42/2 um) that charges the gate of a 3 x 3 um nfet, followed by an inverter, and its output en_late follows a fall of en only after several ns. It releases within a few hundred ps when en rises. While ck runs, the latch clears the enables within two ck periods of en, well before en_late falls, so en_late then finds them already clear.

| path | corner | en_late falls after en | en_late rises after en |
|---|---|---|---|
| slow clear | ff, -40 C | 5.1 ns | 0.21 ns |
| slow clear | tt | 7.7 ns | 0.27 ns |
| slow clear | ss | 12.6 ns | 0.34 ns |

These delays come from a scratch deck on the schematic (ck stopped low, en high from 1.1 to 10 ns) with the corner headers of the select bench. The deck is not committed.

| attempt | change | result |
|---|---|---|
| 6a | en through a latch open while clk is high (clk and clk_n), cleared also by en_late, into the masters' nands. The latch and slow path at the east end of the south band | schematic: no runt at ff (738 phases, shortest high 570.4 ps, shortest low 544.5 ps), tt (744, 568.1, 545.6) or ss (740, 562.4, 551.6). Extracted, same outline (78.20 x 63.96 um), 1084.6 fF of wiring, clk 71.4 fF, clk_n 60.9 fF: the bench stops at every corner in start-up state 0 because out kept switching after en fell (select part: tt 746 phases, 565.3 and 491.8 ps; ss 742, 338.2 and 476.6 ps; ff 744, 574.1 and 539.9 ps) |
| 6b | latch on ck and ck_b, placed at the west end of the south band | 78.20 x 66.96 um, 1155.5 fF, ck 11.7 fF, ck_b 36.1 fF, clk 68.3 fF, clk_n 50.4 fF, en_held 48.8 fF. In a scratch deck of start-up state 0 at tt, en_held falls 830 ps after en (1056 ps on 6a), so the enables miss the first fall of ck and out's last crossing comes 1.73 periods after en (the bench allows 1.5). Select bench not run |
| 6c | no latch. While en is low, load is held high (its inverter in the retime latch becomes a nand with en) and d is held low (the buffer becomes a nor of select_b and en_b), so the flops load 0 at the next fall. en_late alone drives the masters' nands | schematic: no runt at ff, tt or ss (figures as 6a). Extracted, 78.69 x 68.46 um, 1138.7 fF, clk 69.7 fF, clk_n 49.7 fF: ff no runt (shortest high 574.2 ps, low 539.8 ps), tt stops in start-up state 2 (the clear reaches the masters after the first fall), ss stops with "out stopped before the end of the window" (divide by 1 never loaded, first crossing at 37.7 ns). Withdrawn |
| 6d | the latch of 6b with stronger devices (pass gate 0.84 um, nand 1.26 um, en_held inverter 2.5/2.5 um) | schematic: no runt at ff (738 phases, 570.0 and 544.8 ps), tt (744, 567.6, 546.3) or ss (740, 562.5, 551.6). Extracted, 78.20 x 67.46 um (5275 um2), 1155.4 fF, ck 11.8 fF, ck_b 34.0 fF, clk 69.9 fF, clk_n 52.0 fF, en_held 49.9 fF: ff no runt (744 phases, shortest high 570.0 ps, shortest low 540.6 ps), tt no runt (746, 558.9, 480.2), ss 32 runts (24 in the changes, 8 at start-up, shortest high 362.0 ps, shortest low 437.7 ps, 744 phases) |
| 6e | on 6d, the retime latch's nfet on ck_b in place of clk_n, so that load reaches the muxes earlier | 78.20 x 68.46 um, 1175.6 fF, ck_b 41.3 fF, clk 70.4 fF, clk_n 51.6 fF, load 41.1 fF. Extracted: ss 33 runts (25 in the changes, 8 at start-up, 760 phases, shortest high 400.2 ps, shortest low 408.5 ps), tt no runt (746, 562.5, 462.0), ff no runt (744, 569.8, 540.9). Withdrawn |
| 6f | on 6d, enable4 moved to the south band, and the three enable flops placed in one row east of the clock buffer, with the counter, qualifier and retime latch west of it | 83.53 x 64.96 um, 1137.0 fF, clk 53.6 fF, clk_n 35.3 fF, but ck 23.3 fF and enable4 56.6 fF. Extracted: ss 25 runts (17 in the changes, 8 at start-up, 742 phases, shortest high 386.7 ps, shortest low 462.2 ps), tt no runt (746, 560.6, 503.9), ff not run. Withdrawn, because it doubles the wiring on ck, the ring tap's load and the divide-by-1 input |

The extracted figures come from `signoff sim signoff/outdiv.toml outdiv --corner X -j 1` on the extraction of each drawing (`make build/gds/outdiv.gds`, then `signoff extract signoff/outdiv.toml outdiv`), and the schematic figures from the same command with `--schematic`. `signoff run signoff/outdiv.toml --only drc,lvs -j 1` passes on every drawing of attempt 6. The wiring figures are the sums of the extracted capacitances on each net, the method used for the table of 5j.

`signoff run signoff/outdiv.toml -j 3` on drawing 6d ends SIGNOFF OPEN. select_runts gives 0 runts at tt and ff and 32 at ss, and DRC, LVS and extraction pass.

Drawing 6d is the working state, and 6e was withdrawn because it gave one more runt at ss and 16 more phases at out than the other extracted runs (760 against 744). The clock nets were not brought near 20 fF. Attempt 6 keeps the floorplan of 5j, and clk and clk_n stay at 70 and 52 fF, with 32 runts at ss against 26 on 5j. The latch adds 1.26 um of gate and 5 fF of wiring to ck (8.44 to 9.70 um of gate), and the outline grows by 3.5 um in height because the west end of the south band holds the clear. The macro was not rebuilt for it, and its DRC, LVS and LEF were not run. The main configuration, which simulates the schematic of 6d, meets outdiv_shortest_phase (539.1, 527.1 and 547.4 ps at tt, ss and ff) and outdiv_skewed_swap (2227.6, 2225.3 and 2227.2 ps) in `signoff sim signoff/elkdroopclock.toml outdiv --corner X -j 1`. Grouping the enable flops (6f) took 16 to 17 fF off clk and clk_n and 7 runts off ss, but 25 runts remain with clk at 54 fF. The next drawing must place the enable flops as one block beside the clock buffer without lengthening ck, with the counter and qualifier on a short branch of clk of their own.

Attempt 6 was not committed. Drawing 6d removes the ff runt but gives 32 runts at ss against 26 on 5j, grows the outline and adds load on the ring's tap, and the macro, the main configuration's benches and the logic bench's parameter sets would all have had to be remade and run again for it. The committed schematic and drawing are those of 5j, and the circuit of 6d's clear (a latch open while ck is high, and the slow path for a stopped ck) is described above for the next drawing.
