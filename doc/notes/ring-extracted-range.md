# Ring: range of the extracted ring

## Cause

The first extraction of the drawn ring, with the fixed MIM still at 8.465 um, ran band 0 at vdda/6 at 842 MHz at ss, where the bare schematic (its estimated wire loads removed) ran 1020 MHz, and band 63 at 5/6 of vdda at 646 MHz at ff. That is 0.83 of the schematic at the fast end, inside the 0.45 to 0.8 or so that an extracted ring usually gives, and osc_high missed at ss. Each ring node carries about 64 fF of wiring (30 fF of it to vss, 10 fF to vr), against 10 fF estimated, and the vr node about 180 fF, most of it to vcore.

## Fix

The fixed MIM re-centres the bank, as the plan intends. Scratch runs of benches/ring_ends.sp on the extracted netlist of the first clean drawing, with only the fixed MIM's side changed in the netlist, gave:

| fixed MIM side (um) | band 0 at ss (MHz) | band 63 at ff (MHz) |
|---|---|---|
| 8.465 | 842.1 | 645.8 |
| 6.0 | 1002.6 | 687.0 |
| 5.5 | 1034.6 | 694.2 |
| 5.0 | 1065.8 | 700.8 |
| 4.5 | 1095.9 | 707.0 |

A smaller fixed MIM raises the fast end more than the slow end, but the slow end at ff gains too, and it must stay under 704 MHz with room for band 63 to reach 704 MHz inside the guarded window. The side was set to 6.5 um and drawn: the ring configuration's bench then gave 971.5 MHz at ss (8.4% above 896 MHz), and the ring bench 970.0 MHz at ss and 344.5 MHz for its slowest point.

## Band overlap at ff, 125 C, 1.71 V

The first whole run on the extracted ring (clean clone of commit a1fbeab) missed the crossing row band_overlap_ff_hot with 14.59 MHz between bands 55 and 56 near 560 MHz, where the schematic had given 16.2 MHz. The steps at the rollovers of bits 3 and 4 (47 to 48, 55 to 56) were 1.28% against about 0.95% for the others: every bank bit carries the same plate tab and vias, and that fixed wiring on the plate takes a larger part of a small bit's step, so bits 0 to 2 fell short of their binary share. Their MIMs were drawn 11%, 5% and 1.5% larger in area (sides 2.39, 3.36 and 4.73 um). The ring bench at ff and at the crossing (signoff sim, extracted) then gave steps of 0.84 to 1.14% from band 40 up with no peak at the rollovers, and 15.06 MHz of overlap, now between bands 62 and 63, where the fine range alone limits it.
