# Filter layout and ripple bench

The filter is drawn by layout/lpf.py as four res_high_po_0p69 units of 41.5 um laid east to west in a stack at a pitch of 1.2 um, with both MIMs above them. The units are joined in a serpentine by metal1 at their heads, so the chain runs from in at the east end of the lowest row through r1, r2a, r2b and r2c to out at the east end of the top row. Both MIMs share one metal3 bottom plate, which covers the whole resistor stack and shields it from the top plates. The plate drops to the vss rail along the south edge through a row of via2 and via1, and the rail sits on a p tap that ties the substrate inside the block.

c1 (18.8 um) is placed at the west end, over the mid heads, and c2 (10.8 um) at the east end, over the out head. Each top plate is reached by a single metal4 stripe along its top edge, carried sideways to a via stack at the block edge. The stacks keep 1.34 um from every capm. Metal2 then runs down to the heads. The in wire runs on metal2 under the plate along the south side of the stack, away from the out node, so the only coupling from in to out that Magic reports is 6 aF.

The block is 46.30 x 19.96 um (924 um2). There is no vdda in this block and no n-well.

| Pin | Edge | Layer |
| --- | --- | --- |
| in | west, y = 1.0 to 1.3 um | metal2 |
| out | east, y = 11.26 to 11.56 um | metal2 |
| vss | south, rail along the whole edge, y = 0 to 0.6 um | metal1 |

## The res() primitive

res() in layout/devices.py draws one res_high_po body with its two 2.08 um poly heads, each with a 0.19 x 2.0 um licon slot that reaches the polyres (66/13) edge. psdm, npc and rpm are drawn around the poly. Magic removes 0.08 um of polyres at each end for the head and adds 0.16 um back on extraction, so the drawn polyres length is the extracted l. A lone unit drawn by lpf.py extracted as sky130_fd_pr__res_high_po_0p69 with l=41.5 and was clean in both DRC decks.

## Bench

benches/lpf_atten.sp drives the extracted filter from the drawn detector and loads vctrl with the extracted ring and the extracted vwin. signoff/lpf.toml lists xor_pd and vwin as cells with their layouts, beside the ring. The ring is stopped at band 0, which leaves every bank plate floating and gives the lightest load, and its header is held off by a pull-up like the one in bias. vwin is enabled, and each of its outputs carries 7 fF.

ref and fb run at 50 MHz in quadrature, each high for exactly 10 ns at mid-rail, with hold low. out is then a 100 MHz square of 50% duty and vctrl settles at mid window. The filter starts at vdda/2 and the transient runs 240 ns at a 100 ps step. The 100 MHz components of in and vctrl are taken over the last four reference cycles (160 to 240 ns) by a discrete Fourier sum on the linearized waveform, and the figure is their ratio.

The Fourier sum is used in place of a ratio of peak-to-peak values because in is a square and vctrl is close to a sine, so peak-to-peak would read 2.1 dB (4/pi) low. It is used in place of ngspice's fourier command because that command reads only the last period of its fundamental, and because the sum is a vector in the control block that can be checked before it is printed. The window must hold whole reference cycles. Alternate pulses of out (one opened by ref, the next by fb) differ slightly, and the 50 MHz that this leaves on vctrl leaks into the sum over any other span. In a scratch run at tt, windows of 50 ns from 100 ns on gave between 43.89 and 47.19 dB, while windows of 40 ns starting at 60, 100, 140, 180, 220 and 260 ns gave 44.24, 44.08, 44.03, 44.01, 44.00 and 43.99 dB. The same scratch runs gave 43.993 dB over 200 to 300 ns at a 10 ps step, which took 220 s of CPU.

| Figure | Meaning |
| --- | --- |
| atten_100mhz_db | 100 MHz component of in over that of vctrl (the row) |
| atten_source_100mhz_db | 100 MHz component of a rail-to-rail square of 50% duty (2 vdda/pi) over that of vctrl |
| rsrc_ohm | fall of in's 100 MHz component below the rail-to-rail square's, over the 100 MHz component of the filter's input current |
| rpd_ohm | output resistance of the drawn driver, mean of out held low and held high, read at 10 kHz where the filter draws no current |
| gain_dc_db | gain of the filter at 10 kHz, mean of the two held states |
| f3db_mhz | -3 dB frequency of vctrl over in, mean of the two held states |
| vctrl_v | mean of vctrl over the window |

The held states put vctrl at a rail, where the ring's native legs load it differently than at mid window. At tt the -3 dB frequency is 4.26 MHz with out held low and 3.76 MHz with out held high. rsrc_ohm lies above rpd_ohm because it also holds the output edges and any departure of out from 50% duty.

Every value is checked before it is printed, and the deck exits with an error when a measure fails or the window does not hold 800 points. A corner takes 30 to 36 s of CPU (ngspice alone, ff the slowest), of which the two AC sweeps take about 5 s.

## Results

Run: `signoff run signoff/lpf.toml` on the extracted layouts of lpf, xor_pd, vwin and the ring, ending SIGNOFF PASS.

| Corner | rpd_ohm | rsrc_ohm | vctrl_v | gain_dc_db | f3db_mhz | atten_100mhz_db | atten_source_100mhz_db |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 462 | 485 | 0.904 | -0.0001 | 4.01 | 44.01 | 44.22 |
| ss | 643 | 688 | 0.860 | -0.0001 | 3.00 | 48.82 | 49.07 |
| ff | 350 | 359 | 0.947 | 0.0001 | 5.23 | 39.25 | 39.43 |

The previous form of the bench swept the extracted filter in AC behind a resistor equal to the mean resistance of a driver rebuilt from kit devices, with vwin's two input gates rebuilt beside the extracted ring. Its `signoff run signoff/lpf.toml` gave the figures below, within 0.1 dB of the drawn neighbours at every corner. Its f3db_mhz was read at mid window (vctrl_v 0.900 at tt).

| Corner | rpd_ohm | f3db_mhz | atten_100mhz_db | atten_source_100mhz_db |
| --- | --- | --- | --- | --- |
| tt | 433 | 3.80 | 43.95 | 44.14 |
| ss | 592 | 2.93 | 48.80 | 49.01 |
| ff | 331 | 4.93 | 39.17 | 39.34 |

The schematic alone gave 41.89 dB at tt (`signoff sim signoff/lpf.toml lpf --corner tt --schematic`, with xor_pd, bias, ring and vwin from their schematics in an earlier form of the bench). The schematic was not changed.
