# Ring: droop stretch at ss, -40 C, 1.71 V with the native legs

## Failure

With the native clip legs drawn (commit a487802), the droop bench gave a stretch of 15.04% at ss, -40 C, 1.71 V against the project's ceiling of 15% (row droop_stretch_ss_cold), where the ring with lvt legs had given 14.97% (`signoff sim signoff/elkdroopclock.toml droop --corner ss`, extracted ring).

## Cause

A native leg conducts while its ring node is below about vctrl plus 0.1 V. When vcore droops, the node's swing shrinks and the part of each cycle in which the leg's MIM hangs on the node grows, so the legs add a little to the ring's supply sensitivity. The inverters set the rest, and their share is greatest at ss and -40 C, where the regular-threshold pull-ups have the least overdrive (design note *Ring: supply sensitivity*).

## Fix

The lvt share of each pull-up grew from 8 to 10 um (three fingers of 3.335 um) and the regular share fell from 48 to 44 um (11 fingers). Variants were tried by scaling the pull-ups in a copy of the extracted netlist and its schematic (droop bench at ss and ff with their crossings, extracted):

| lvt / regular pull-up (um) | stretch at ss, -40 C (%) | note |
|---|---|---|
| 8 / 48, as drawn | 15.04 | |
| 8 / 44 | 14.97 | |
| 10 / 48 | 14.55 | |
| 10 / 44 | 14.31 | taken |
| 12 / 48 | 13.93 | |
| 12 / 44 | 13.78 | osc_low at ff 703.4 MHz against 704 |

The 12 um variants make the fast corner faster, so band 63 at ff leaves too little room under 704 MHz. With 10 / 44 the ring bench at ss and ff with their crossings gave osc_low 678.4 MHz at ff, osc_high 959.0 MHz at ss and band_overlap 16.9 MHz at ss (scaled copy of the extracted netlist, `signoff sim signoff/elkdroopclock.toml ring --corner ss,ff`).

The regular pull-up has an odd number of fingers, so it is drawn with its vr columns on the odd fingers. With its sources on the even ones, its vias on the vr rail landed 0.07 um from the header's and merged into vias longer than the kit allows. The drawn ring (commit eefe1de) passes DRC and LVS in `signoff run signoff/ring.toml`, and the droop bench on it gives 14.45% at ss, -40 C, 1.71 V, 10.06% at tt, 10.05% at ss and 9.39% at ff (`signoff sim signoff/elkdroopclock.toml droop --corner tt,ss,ff`, extracted).
