# vwin layout

vwin is drawn by layout/vwin.py and judged alone in signoff/vwin.toml. The cell is 71.69 x 54.24 um (3888 um2). The reference ladder fills the south band as one row of 58 vertical res_high_po_0p69 units at a pitch of 1.2 um, joined head to head, and the five bias resistors lie above it as horizontal rows of 64 um, starting 2.6 um from the west edge. Above the resistors are a row of nfets, flipped so that their gates face north, and a row of pfets. The three MIMs stand along the north edge, each over the pins of its net.

Every device connects through metal1 columns to metal2 tracks in four channels: nfet sources and drains south of the nfet row, nfet gates and pfet gates between the rows, and pfet sources and drains north of the pfet row. Nets that reach more than one channel, a resistor node or a MIM are joined by vertical metal3 links. The vss rail is the southern track of the nfet channel and the vdda rail the northern track of the pfet channel. Both are 0.6 um wide and run the full width of the cell.

Both rows end at the east edge with the input pairs, xlo_in directly above xhi_in, and the space that the ladder's width leaves over is a single gap further west in each row. The low comparator's pair (xlo_in, xlo_ref) sits in its own n-well tied to lo_tail by two taps, at least 1.8 um clear of the vdda well to its west. Every other n-well is tied to vdda and the substrate to vss by taps in the rows. Each MIM's bottom plate drops to the vss rail on metal3 from under its centre. The top plate is reached by a single metal4 stripe from a via3 1.65 um west of the capm, which keeps the link's metal3 1.4 um from the capm edge.

## Pins

| pin | edge | layer | faces |
|---|---|---|---|
| vctrl | east | metal2 | lpf output, beside the ring |
| en | south | metal3 | logic |
| lo | south | metal3 | logic |
| hi | south | metal3 | logic |
| vdda | west (rail runs to the east edge) | metal2 | vdda strap |
| vss | west (rail runs to the east edge) | metal2 | ground |

vctrl is the only net outside the channels. A single metal1 column joins the gate bars of xhi_in and xlo_in across both gate channels, and a metal2 stub carries it 2.4 um east to the pin. No track or link of another net comes within 1.6 um of the column, and the bias resistors start far enough west that the nbias link stays outside that distance. The reasons and figures are given in vwin-input-wiring.md.

## Substrate tap distance

The first drawing had vdda taps only at the ends of the group of xpbias, xlo_tail and xlo_load, each a pfet of 8/2 um in four fingers. Magic's full rules then reported LU.3 (p-diffusion more than 15 um from an n-tap) at three places in that group, and KLayout's deck reported nothing. A tap now stands between each pair of these devices, and they are drawn in two fingers of 4 um, which also took the cell from 87.6 to 71.7 um wide.
