# Ring layout: metal4 over the MIM top plates

The ring is drawn by layout/ring.py as three identical slices, one for each ring node. Each slice holds its inverter above a column of MIMs, with the bank switches to the left of the column and the fine legs to the right. The three ring lines run as equal-length metal2 tracks between vss shields, so every node sees the same line and the same neighbours.

## Cause

The first drawn ring covered every capm with a full metal4 sheet and a dense via3 array, as is usual for a MIM. Magic's extraction takes capm for part of the metal3 plane and does not treat the top plate as a shield, so it counts the overlap and above all the edges of metal4 over capm as wire capacitance from the top plate's net to the bottom plate's net. With full sheets the extracted ring carried about 88 fF of wiring on each node, of which 33 fF went to the bank plates (16 fF on bit 5 alone) and about 6 fF to vss through the fixed MIM. A lone 13.565 um MIM extracted in Magic shows the same: 16 fF between its plates with a full sheet, 2 fF with a single 0.5 um stripe.

## Fix

Every MIM of 2 um or more is reached by a single 0.5 um metal4 stripe with its row of via3 along the top edge (the rows of the lvt fine legs once had a second stripe, where the step MIM's strap joined), and the node's metal4 spine runs beside the MIM column instead of over it. The wiring on each node fell from 88 to 64 fF, and the parasitic across bit 5 from 16 to 5 fF. The small leg MIMs keep a full sheet. The series resistance of the top plate stays well under a picosecond of RC at these sizes.
