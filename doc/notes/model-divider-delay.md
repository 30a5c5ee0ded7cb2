# Model: divider delay wrapped by a ring period

## Failure

The model takes two delays from the transistor divider: `div_delay_s`, from a ring rise to the div edge that it causes, in the loop delay that sets phase margin and bandwidth, and `div4_delay_s`, to the div4 edge, for the logic's counter clock. In the clean-clone CI run of commit 2b28398 (model bench, extracted ring) the parameter files gave these figures:

| corner | band | div4_delay_s | div_delay_s |
|---|---|---|---|
| tt | 23 | 0.577 ns | 1.071 ns |
| ss | 6 | 0.777 ns | 0.193 ns |
| ff | 49 | 0.437 ns | 0.788 ns |

div passes through two more toggle stages than div4, so its delay cannot be the shorter one. At ss it was.

## Cause

`elkmodel divider-delay` paired every div and div4 edge with the latest ring rise before it. That reads the delay modulo one ring period (1.25 ns near 800 MHz), and at ss, 1.71 V, 125 C the path from the ring tap to div is longer than that.

## Fix

The delay is now traced through the divider one stage at a time with the chain delay of meas (`meas delay`, described in meas/README.md). Every stage of div16 toggles on the rising edge of the stage before it, and the div and div4 drivers are two inverters each, so a div edge is paired with the q4 edge of the same direction, that edge with the q3 rise before it, and so on through q2 and q1 to the ring rise. Each pairing holds while a stage's own delay stays below the period of its clock, which is one ring period for q1 and twice that at each later stage. The measure fails when consecutive edges of a stage do not come from consecutive clocking edges, as for a lost count or a glitch.

The wave comes from a deck of its own (`delay_deck` in benches/model_decks.sh). It holds the band of the model bench or loop bench with vctrl at vdda/2 from a stiff source and writes the ring tap, q1 to q4, div and div4. The delays are read from 60 to 180 ns, which holds six div periods at 800 MHz. A 25 ps time step read the delay at tt 7 ps longer than a 10 ps step, and a 5 ps step read 1 ps shorter, so the deck runs at 10 ps.

## Figures

The delay deck was run alone in scratch folders, with the header and cells of the CI run above (extracted ring) and spice/elkdroopclock.spice and benches/ring_path.spice of commit 715d4b9. The ring period is the mean over the same window.

| corner | band | ring period | div4_delay_s | div_delay_s |
|---|---|---|---|---|
| tt | 23 | 1.2529 ns | 0.5717 ns | 1.0651 ns |
| ss | 6 | 1.2515 ns | 0.7736 ns | 1.4554 ns |
| ff | 49 | 1.2522 ns | 0.4300 ns | 0.7870 ns |

At ss the new div delay is the old one plus one ring period, within 11 ps. At tt and ff the div readings agree within 7 ps, and the div4 readings agree within 7 ps at every corner. The shares of the stages along the div path, from `meas delay` on the same waves, are well below the period of each stage's clock:

| corner | ck to q1 | q1 to q2 | q2 to q3 | q3 to q4 | q4 to div |
|---|---|---|---|---|---|
| tt | 159 ps | 264 ps | 290 ps | 278 ps | 75 ps |
| ss | 215 ps | 361 ps | 397 ps | 379 ps | 103 ps |
| ff | 124 ps | 195 ps | 210 ps | 202 ps | 56 ps |

The readings over 20 to 60, 60 to 120 and 120 to 180 ns agree within 0.05 ps at every corner. The deck took 30 s of CPU time at tt, 21 s at ss and 27 s at ff, and `block_figures` at ss took 31 s in all.

## Still open

The parameter files of the model and loop benches still hold the wrapped delay at ss until those benches run again. The model's ss figures for phase margin and bandwidth must be taken from that run.
