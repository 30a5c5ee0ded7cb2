# xor_pd layout

The detector is drawn by layout/xor_pd.py as two mirror-image halves around a vertical axis, followed by the output driver. The ref half holds the input inverter, the NOR with hold, the complement inverter and half of the XNOR core. The fb half is the same drawing reflected about the axis, so the fb replica and its half of the core have exactly the geometry of the ref side. The two halves of the core meet at the axis on the xn node. The driver (7.5 um PMOS in four fingers, 1.8 um NMOS in two) sits east of the fb half.

Every column holds a PMOS above an NMOS, with the gates facing each other across a channel of eight metal2 tracks. Gates reach their tracks on metal1 straps, and gate outputs drop from the PMOS drain bus to the NMOS drain bus on metal3 risers. Each half routes its own output and complement across the axis to the core gates of the other half, on tracks that are the mirror roles of each other, so a and b (and a_b and b_b) have equal wire lengths. The xn line runs over both halves rather than only the fb half, so it couples equally into both sides. The hold gate of the fb half is drawn as on the ref side and tied to the ground rail by a via at the rail.

The outline is 29.30 x 14.30 um (419 um2). The vdda rail with the well taps runs along the north side and the vss rail with the substrate taps along the south side, both on metal2 over the full width.

| pin | edge | layer |
|---|---|---|
| ref | west | metal2 |
| fb | south | metal3 |
| hold | south | metal3 |
| out | east | metal3 |
| vdda | west end of the north rail | metal2 |
| vss | west end of the south rail | metal2 |

## Extracted matching

Total extracted capacitance (`signoff extract signoff/xor_pd.toml xor_pd`, parasitics "c") on the matched nodes:

| ref side | fF | fb side | fF |
|---|---|---|---|
| ref_b | 4.14 | fb_b | 4.29 |
| rgm | 1.27 | fgm | 1.27 |
| a | 8.74 | b | 8.64 |
| a_b | 6.48 | b_b | 6.90 |

The remaining differences come from the track order in the channel, where b_b lies next to the xn line. The input pins differ (ref 1.34 fF, fb 2.39 fF) because fb comes up from the south edge on metal3. That load is on the driving stage and is not part of the detector's matched path.
