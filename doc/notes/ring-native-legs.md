# Ring: native clip legs drawn

## Design

Every fine slice of the ring is now one clip leg. A native switch (sky130_fd_pr__nfet_03v3_nvt, L 0.7 um, bulk on vss) joins the ring node to an island with vctrl on its gate, and a square MIM joins the island to the slice's plate. The base slice's MIM returns to vss, and the MIMs of bits 2 to 5 return to the bit's plate behind its bank switch. The lvt step and clip legs on the base and on bits 4 and 5 are gone. The sizes are those designed in doc/notes/ring-held-window-gain.md, and spice/ring.spice and layout/ring.py carry them unchanged.

| slice | switch W (um) | MIM side (um) | MIM returns to |
|---|---|---|---|
| base | 4.37 | 2.73 | vss |
| bit 5 | 5.61 | 3.41 | nK_b5 |
| bit 4 | 2.86 | 2.41 | nK_b4 |
| bit 3 | 1.38 | 1.66 | nK_b3 |
| bit 2 | 0.66 | 1.13 | nK_b2 |

## Drawing

layout/ring.py draws each leg in its own bank row, right of the bank MIM, and the three slices stay identical. The leg MIM stands 1.6 um right of the bank MIM with its top edge 1.3 um below the row's top. The switch stands 0.25 um right of the leg MIM, with the top of its diffusion level with the MIM's top edge and its gate bar below. Its drain and source rise on metal1 to two via stacks right of the switch. The upper stack reaches the node on metal4, where the bank MIM's stripe runs on along the row, and the lower one reaches the island on metal4 along the leg MIM's top edge. The metal2 wire that joins the bank switch to its MIM runs on to a via2 above the leg MIM. Each row has its own metal2 vctrl line across the three slices at the height of its legs' gate vias, and the five lines meet the vctrl port on metal3 at the left edge.

Every bank MIM now has a single metal4 stripe, since the second stripe on the rows of bits 4 and 5 and the base served only the step legs. The leg MIMs of bits 2 and 3 are under 2 um and keep a full metal4 sheet, and the larger ones have one stripe (doc/notes/ring-layout.md).

## Native device

The switch uses the kit's layers for a 3.3 V native nfet, with the enclosures of the kit's KLayout device generator except that lvtn covers the whole diffusion, as on the ring's lvt devices. The diffusion sits in nsdm under poly. Thick oxide (hvi, 75/20) reaches 0.185 um beyond the diffusion and the gate bar, and the tip implant (hvntm, 125/20) 0.185 um beyond the diffusion. lvtn (125/44) covers the diffusion with 0.18 um to spare, and the native marker (81/60, LVID in Magic and areaid_le in the KLayout decks) covers each gate with 0.1 um to spare. Magic extracts nfet_03v3_nvt where diffusion, poly, nsdm, lvtn, thick oxide and the marker meet, and would read nfet_05v0_nvt without the marker. The diffusion runs 0.29 um past the gate on each side (poly.7 asks for 0.25 um), which gives the netlist's areas and perimeters (W times 0.29, and twice W plus 0.29) exactly as Magic extracts them.

The rule that shaped the leg is the MIM's spacing to metal3. Metal3 that does not surround a capm must keep 1.34 um from it in Magic's rules, and 1.2 um from its bottom plate in the KLayout deck (capm.11 in Magic, capm.2b_a in KLayout). Each via stack to the island or the node holds a metal3 pad, so both stacks stand 1.4 um right of the leg MIM, past the switch, while the switch itself sits beside the MIM. The same rule keeps the leg MIM 1.6 um from the bank MIM. Since every position follows the MIM's side, the doubled MIMs of the wide_fine_slices fault still fit in the same footprint, and the thick oxide of the largest leg then ends 0.5 um short of the next slice's tap column.

## Results

`signoff run signoff/ring.toml` on commit 0c57a58 (extracted) ends SIGNOFF PASS. KLayout and Magic's full rules find no DRC violation, LVS matches 83 devices and 11 ports, and LVS catches the bank_via fault. osc_high reads 950.3 MHz at ss against 971.3 MHz for the lvt legs (the same command on commit 2cb13f5), because the native legs already conduct at vdda/6. Magic's wiring is 775.9 fF against 771.0 fF. The cell keeps its footprint of 92.30 by 88.80 um (8196 um2).

The ring bench of the main configuration ran as `signoff sim signoff/elkdroopclock.toml ring --corner tt -j 3` on the extracted ring of commit a487802, and the same command on commit 2cb13f5 gave the figures of the lvt legs. In both runs the point at tt devices, -40 C, 1.71 V stalled at band 4 after its operating point failed (doc/notes/ring-held-window.md), and it was stopped. The figures below are those of the two points that finished, from the bench's post script. The held window runs from 0.22 to 0.78 of vdda.

| figure | tt, lvt legs | tt, native legs | tt at 125 C, 1.71 V, lvt legs | tt at 125 C, 1.71 V, native legs |
|---|---|---|---|---|
| f_low_mhz | 480.2 | 470.1 | 420.7 | 409.4 |
| f_high_mhz | 1301.6 | 1269.6 | 1112.9 | 1087.8 |
| overlap_min_mhz | 18.8 | 23.9 | 12.5 | 20.6 |
| guard_fine_min_pct | 1.54 | 2.24 | 1.37 | 2.20 |
| guard_kvco_max_mhz_v | 63.2 | 52.1 | 48.9 | 52.3 |
| held_kvco_min (MHz/V) | 4.9 (band 33) | 26.1 (band 28) | -4.7 (band 21) | 28.0 (band 18) |
| held_kvco_max (MHz/V) | 71.6 (band 20) | 52.8 (band 16) | 53.9 (band 19) | 52.3 (band 8) |
| held_fine_fast_pct | 1.58 | 2.64 | 1.41 | 2.54 |
| held_fine_slow_pct | 2.96 | 2.50 | 2.28 | 2.47 |

Over the held window the least and greatest gain now differ by about 2 to 1 at both points, against more than 14 to 1 with the lvt legs, and no band reads a reversed slope.

## Later runs

The droop stretch at ss, -40 C, 1.71 V then read 15.04%, over the project's ceiling, and the pull-ups were changed to bring it back (design note *Ring: droop stretch at ss, -40 C, 1.71 V with the native legs*). Every bench of the main configuration then ran on the drawn ring in the clean-clone CI run of commit 2b28398, whose figures are in the datasheet.
