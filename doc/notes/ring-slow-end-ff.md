# Ring: the slowest band at ff ended above 704 MHz inside the guarded window

## Failure

The clean-clone CI run of the previous ring (bank units as first drawn, fixed MIM 8.596 um square) failed the logic bench at ff: references of 44 MHz from presets 0, 31 and 63 ended in CALFAIL at band 63 (logic bench on the ff parameter set, `signoff sim signoff/elkdroopclock.toml logic`, three of its cases failed), and the model bench gave 11 lock misses at 44 and 44.25 MHz. In that parameter set band 63 ran at 707 MHz at 3/4 of vdda, so a 704 MHz lock point sat above the window comparator's hi threshold (0.771 of vdda at ff), and no band lay beyond it.

## Cause

The corners pair the transistor corner with the passives: ss with high capacitance and resistance, ff with low. At ff the MIM bank is smaller against the inverters' own capacitance, so the span from band 0 to band 63 shrinks from 2.65 at ss to 2.46 at ff (mid-window, model bench parameter sets). The ring bench's f_low at ff was 701 MHz at 5/6 of vdda, 3 MHz inside the row, which hid how little of that reach lay inside the guarded window.

## Fix

Every bank capacitor (bits 0 to 5) was drawn 6% larger in area, with its switch 6% wider to keep the same on-resistance times capacitance, and the fixed MIM 3% smaller, so that band 0 at ss stays above 986 MHz. Scratch runs of bias, ring, div16 and the output path (bands 0 to 3 at ss and 60 to 63 at ff, unsettled) compared four variants:

| bank area | fixed MIM area | band 63 at ff, vdda/2 (MHz) | band 0 at ss, vdda/6 (MHz) | step from band 2 to 3 at ss, vdda/2 (%) |
|---|---|---|---|---|
| 1.00 | 1.00 | 744.1 | 1005.6 | 2.52 |
| 1.05 | 1.00 | 721.1 | 1001.0 | 2.57 |
| 1.06 | 0.97 | 719.6 | 1011.7 | 2.72 |
| 1.08 | 1.00 | 708.4 | 998.0 | 2.65 |
| 1.08 | 0.95 | 712.5 | 1017.6 | 2.77 |

The third row was taken. With it the model bench at ff puts band 63 at 703 MHz at vdda/2 and 685 MHz at 3/4 of vdda (`signoff sim signoff/elkdroopclock.toml model --corner ff`, schematic), and the ring bench gives f_low 678.6 MHz at ff and f_high 995.4 MHz at ss.

## Cost

The larger bank raises every band step. In the bands that serve 704 to 896 MHz the largest step at ss went from 2.44 to 2.61%, over the plan's 2.5%, while the guarded fine range there is 1.82% on the weaker side, just under the 1.83% (half the step plus the 0.52% count step) that the plan derives from it. Both are the plan's budgets, not locked rows; the model bench's lock_misses at ss is the row that would show a target that no band reaches.
