# outbuf layout

The buffer is drawn by layout/outbuf.py as its four inverters in a line from in on the west edge to out on the east edge. Every PMOS sits in one row under the vcore rail and every NMOS in one row over the vss rail, with the gates facing each other across a channel that holds a single metal2 track. Each stage has one metal1 gate strap across the channel. Its drain buses run east on metal2 to a metal3 riser in the gap before the next stage, and the riser drops to the track, which carries the signal to the next gate strap. The links between stages do not overlap, so one track serves them all. The riser of the last stage is the out pin.

Wide devices are drawn as fingers of equal width. Their totals equal the schematic's widths, and LVS merges the fingers.

| stage | PMOS (fingers x um) | NMOS (fingers x um) |
|---|---|---|
| 1 | 1 x 1.35 | 1 x 0.5 |
| 2 | 2 x 1.6 | 1 x 1.2 |
| 3 | 4 x 1.875 | 2 x 1.4 |
| 4 | 8 x 2.125 | 4 x 1.625 |

The NMOS fingers are kept wide, at fewer fingers than the PMOS of the same stage, because narrow nfets lose drive per um (outbuf: width of the output fingers). The gate strap of a stage lies where the two gate bars overlap.

The outline is 9.75 x 9.85 um (96 um2). The vcore rail with the well taps runs along the north side and the vss rail with the substrate taps along the south side, both on metal2 over the full width.

| pin | edge | layer |
|---|---|---|
| in | west | metal2 |
| out | east | metal3 |
| vcore | west end of the north rail | metal2 |
| vss | west end of the south rail | metal2 |

## Extracted capacitance

`signoff extract signoff/outbuf.toml outbuf` (parasitics "c") gives 26.5 fF of wiring in all. The nets that bear on the edges carry the following.

| net | to vcore (fF) | to vss (fF) | to the previous stage (fF) |
|---|---|---|---|
| stage3 | 2.93 | 2.22 | 0.74 |
| out | 4.19 | 2.24 | 0.94 |

out carries 7.4 fF of its own wiring against the 100 fF of the clock tree. The schematic's earlier estimate for stage3 was 3 fF, and the drawn net has 5.9 fF.
