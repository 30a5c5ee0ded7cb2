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

benches/lpf_atten.sp runs an AC analysis of the extracted filter at its operating point. Signoff fails a row whose bench holds a cell with no layout, and xor_pd, bias and vwin are not drawn yet. The source and the vwin load are therefore built from kit devices in the deck, and the ring is simulated from its own extracted layout.

- The detector's output driver (pfet 7.5 um, nfet 1.8 um, as in spice/xor_pd.spice) is built twice, held high and held low, and its output resistance is read at 1 MHz. The stimulus resistor is set to the mean of the two before the filter is swept, and the stimulus sits at vdda/2, so vctrl rests at mid window.
- The ring is stopped at band 0, which leaves every bank plate floating and gives the lightest load. Its header is held off by a pull-up like the one in bias.
- vwin's two input gates are built at their sizes with their channels tied to the rails. This overstates vwin's load by a few tens of fF against 240 fF in c2.

The figure is the ratio of out to the in pin. The ratio from the stimulus source is printed beside it, together with the DC gain at 10 kHz, the -3 dB frequency and the source resistance.

## Results

Run: `signoff run signoff/lpf.toml` on the extracted layout, ending SIGNOFF PASS.

| Corner | rpd_ohm | vctrl_v | gain_dc_db | f3db_mhz | atten_100mhz_db | atten_source_100mhz_db |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 433 | 0.900 | -0.0001 | 3.80 | 43.95 | 44.14 |
| ss | 592 | 0.855 | -0.0001 | 2.93 | 48.80 | 49.01 |
| ff | 331 | 0.945 | -0.0001 | 4.93 | 39.17 | 39.34 |

The schematic alone gave 41.89 dB at tt (`signoff sim signoff/lpf.toml lpf --corner tt --schematic`, with xor_pd, bias, ring and vwin from their schematics in an earlier form of the bench). The schematic was not changed.
