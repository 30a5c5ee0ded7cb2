# Ring: fingers in the extracted netlist

## Cause

Magic extracts every finger of the drawn ring as its own transistor, so the ring's 89 devices became 260 (the header alone is 80 fingers of 10 um). The extracted ring's benches took about twice as long as on the schematic: benches/ring_ends.sp at ss 33.9 s against 16.3 s, and the ring bench 12.2 minutes at tt against about 5.5. Across the ring, model, loop and duty benches at three corners, crossings and the model fault, that put CI well over its 200 CPU-minutes.

## Fix

layout/merge_fingers.py joins fingers that share model, length, gate, bulk and the pair of source and drain nets into one device with nf fingers, summing widths, areas and perimeters on each side, and the main configuration simulates that netlist (`extracted`, made by `make extracted` from `signoff extract`). The ring configuration still simulates Magic's own netlist.

The inverters' fingers are kept apart, on their gates n1, n2 and n3. Merged, they ran band 0 at ss 1.9% fast (981.5 against 962.8 MHz in benches/ring_ends.sp), while merging every other group (header, bank switches, fine legs, tap buffer) moved it by 0.05% (963.3 MHz) and cut the run from 41 to 29.5 s. The ring bench at tt, merged against Magic's netlist, gave:

| figure | merged | Magic |
|---|---|---|
| f_low (MHz) | 481.16 | 481.01 |
| f_high (MHz) | 1301.86 | 1301.83 |
| overlap_min (MHz) | 18.69 | 18.86 |
| guard_fine_min (%) | 1.497 | 1.568 |
| guard_kvco_max (MHz/V) | 62.8 | 63.6 |
| run time (min) | 6.5 | 12.2 |

The range rows agree within 1%. The least fine range in the guarded window reads 4.5% lower merged, because the bank switches' merged drains load the bits' plates, where the step legs return, slightly differently. That figure is a plan budget and not a row, and it reads on the pessimistic side.

The whole CI run on the merged netlist (clean clone of commit 32f5798) still took 245.5 CPU-minutes of busy machine time in 45.5 minutes on 8 cores, over the 200 CPU-minutes budget, and stands in signoff/pending (ci_cpu_budget).
