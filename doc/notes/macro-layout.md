# Macro: first drawings

layout/elkdroopclock.py places the nine blocks and draws the wires between them. `signoff run signoff/elkdroopclock_macro.toml --only lvs,drc,lef` found three faults in the first drawings.

## pd_out open

The wire from xor_pd's out to the lpf's in landed on a part of xor_pd's metal3 that belongs to another net's outline, not on the out pin. LVS reported pd_out split in two. The wire now starts at the centre of the out pin and drops to the lpf's in between the two cells.

## outbuf's input open

outbuf's in pin is on metal2, and the wire from outdiv's out arrived on metal3 with no via. LVS found outbuf's input gates on a net of their own. A metal2 stub now runs from the pin to a via2 just outside the cell.

## outdiv's rails too close

outdiv's rails come in pairs 1.2 um apart, and metal4 straps 1 um wide from both ends broke the 0.3 um metal4 spacing (KLayout m4.2, Magic met4.2). vss is now fed from the east end and vdda from the west end, on straps 0.5 um wide.

## Wire capacitance below zero

The first run of benches/top_wires.py failed: the blocks held 3.9 fF more on hi than the macro did. build/extracted/vwin.spice came from an older drawing of vwin, and `signoff extract signoff/vwin.toml vwin` gave 4 fF less on lo and hi. `make wires` now extracts every block again before it writes the file.
