# Bias layout

The bias is drawn by layout/bias.py. The 40 by 40 um MIM on vbp takes most of the block, and the four devices sit in a strip 6.45 um high along its south side. The pfets are flipped so that their sources and drains face the vdda rail at the south edge, and the nfet switch faces the vss rail under the MIM. Both gates that take en lie on one line, so en needs a single metal2 run from the trunk that enters on the south edge. The res_high_po resistor lies east of the switch, and vbp leaves its east head on metal2 towards the pfet drains and the east edge.

The outline is 40.28 x 46.74 um (1883 um2). The extracted block carries 22 fF of wiring, 11 fF of it from vbp to vss, which only adds to the decoupling.

## Pins

| pin | edge | layer | place (um) |
|---|---|---|---|
| en | south | metal1 | x 0.2 to 0.5 |
| vbp | east | metal2 | y 0.7 to 1.0 |
| vdda | rail along the south edge, labelled at the west edge | metal2 | y 0 to 0.5, full width |
| vss | rail under the MIM, labelled at the west edge | metal2 | y 5.95 to 6.45, full width |

The en pin lies under the vdda rail, so en must be brought in on metal1 from the south. The n-well is tied to vdda by a tap west of the pull-up, and the substrate to vss by a tap beside the switch.

## MIM

Nothing but the plates is placed under the MIM. The kit's KLayout deck reports every edge of diffusion, tap, poly, li or metal1 that lies inside capm (its capm.10), and metal2 and via1 must keep 0.14 um from capm.

The MIM is drawn flipped, so the metal4 stripe of its top plate runs along its south edge. A metal4 strap climbs to that stripe from a metal3 island on the vbp wire, placed 1.75 um below the capm because Magic asks 1.34 um between capm and metal3 that does not surround it. The bottom plate's metal3 reaches south over the vss rail and is tied to it by eight via2.
