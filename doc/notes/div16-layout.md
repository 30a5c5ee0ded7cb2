# div16 layout

The divider is drawn by layout/div16.py as one row of 30 device columns, each a PMOS above an NMOS with the gates facing each other across a channel of four metal2 rows. From west to east the row holds the input buffer (two columns), stage 1, stage 2, the div4 driver, stage 3, stage 4 and the div driver (two columns each for the drivers, six for each stage). The div4 driver sits between stages 2 and 3, so q2 runs straight along the top row from stage 2 to both the driver and stage 3.

Every stage is drawn alike, with its own device sizes. Its columns hold xp1 over xn1, xp2 over xn3, xp3 over xn2, xp4 over xn5, xn4 alone, and the output inverter. The series nodes (a, b and c) are short metal2 links at the bus level between neighbouring columns. Gates reach the channel on metal1 straps, and drains cross it on metal3 risers. The channel rows are, from the NMOS side, qb, x, y and ck, where ck is the previous stage's q.

The outline is 39.98 x 12.05 um (482 um2). The vdda rail with the well taps runs along the north side and the vss rail with the substrate taps along the south side, both on metal2 over the full width.

| pin | edge | layer |
|---|---|---|
| ck | west | metal2 |
| div | east | metal2 |
| div4 | south | metal3 |
| vdda | west end of the north rail | metal2 |
| vss | west end of the south rail | metal2 |

## qb wiring

In the first drawing the rows were x, y, qb and ck from the NMOS side, so qb ran beside ck over the whole stage. The extracted netlist (`signoff extract signoff/div16.toml div16`) gave stage 4's qb 1.09 fF to q3, and about 6.5 fF of wiring in all. qb falls through the minimum-width stack xn4 and xn5, and every rising edge of ck kicked it up first. On the extracted divider q4 rose 624 ps after q3 against 284 ps on the schematic, and div's duty fell from 50.04% to 49.53% at tt (scratch transient at 800 MHz through the tap buffer's sizes).

qb now takes the row nearest the NMOS, two rows from ck. The coupling fell to 0.68 fF, which comes from the clock straps that cross the row, and the duty rose only to 49.64%. The rest is the wiring's load on the stack, so xn4 and xn5 of stage 4 were widened to 0.55 um (doc/notes/div16-duty.md). Stages 2 and 3 keep their sizes, because only their count matters and the count bench finds no miss at any corner.
