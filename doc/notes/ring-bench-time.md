# Ring: band bench run time

The ring bench sweeps 64 bands at seven vctrl points at 50 steps a ring cycle, with clock_path (bias, ring, outdiv, outbuf) and div16 as in the loop. A first form with one transient per point (4 ns to settle and 12 cycles) took 14 s a point at tt, about 100 minutes a corner.

The per-step cost is set by outdiv. An 8 ns transient of the ring with one load at a time took 0.42 s with 10 fF on ck, 1.0 s with div16, 0.74 s with outbuf, 0.48 s with the bias block and 8.4 s with outdiv (ngspice, tt). The run with outdiv had 1841 circuit equations against 268 without it.

The bench runs one transient a band and steps vctrl through the seven points inside it, with a window of at least three rising edges at each point. With the default sparse solver the tt corner took 26 minutes in signoff sim and ss took 24 minutes. With KLU the tt corner took 8 minutes 52 seconds.

## Slow ring

The first period estimate once ran band 0 at vdda/6 for 6 ns and took the time from the third to the sixth rising edge. At ss, -40 C, 1.71 V the first ring ran near 665 MHz, the window held too few edges and every figure was lost. The estimate now runs band 0 at 5/6 of vdda, its slowest point, for 20 ns and takes six periods after 5 ns, which holds enough edges down to about 550 MHz. A failed estimate writes no window file, so the post script stops with an error.

The period carried from one band to the next once came from two periods after the last vctrl step with 4% of room. With the present fine range a band's slowest point is up to 10% slower than its fastest, the measure ran past the end of the transient at ss and signoff voided the run. The carry now starts at the first rising edge after the last step and the next band gets 5% of room over that slowest period.

## Without the output path

Band 32 at tt ran at 734.27 MHz with outdiv and outbuf on ck, 734.20 MHz with outdiv held at code 11, and 734.19 MHz with neither, in 15.3, 11.8 and 4.8 s of CPU for 40 ns (scratch runs, schematic, with div16). Both blocks sit behind the ring's tap buffer, so the ring bench and the model bench's sweep now time the bias, ring and div16 alone (benches/ring_path.spice). The loop, droop and duty benches keep the whole clock_path.

## Low edge only where a band can serve

The low edge of the held window (0.22 of vdda) has a transient of its own, ten and a half estimated periods long, and only the held figures of the serving bands read it. The deck now runs it only for a band whose fastest point (1/6 of vdda) reaches 704 MHz less 2% and whose slowest point (5/6 of vdda) lies under 896 MHz plus 2%, each read over the first two periods of its window in the band's main transient. The 2% covers the difference between those two periods and the window's mean. The deck writes the served range into ring_windows.txt, and ring_post.sh passes it from there to `meas bands`.

Every other point keeps its transient, so it reads exactly as before. At tt the 533 remaining points matched the whole sweep to the last digit, and so did every figure of `meas bands` but kvco_min_bNN of bands 5, 6, 8, 39 and 43, whose least slope had run to or from the low edge. No document, plot or check reads the per-band figures. kvco_window_min stays at 9.667 MHz/V, because its least slope lies between 3/4 of vdda and the high edge of band 61.

| point | bands with the low edge | serving bands (held window) | f_low_mhz | f_high_mhz | overlap_min_mhz |
|---|---|---|---|---|---|
| tt | 14 to 34 | 15 to 33 | 473.763 | 1282.83 | 24.094 |
| ss | 0 to 14 | 1 to 13 | 334.39 | 951.288 | 16.726 |
| ff | 35 to 63 | 37 to 63 | 676.14 | 1729.38 | 34.692 |
| ss, -40 C, 1.71 V | 3 to 19 | 4 to 17 | 359.588 | 1063.88 | 18.895 |
| ff, 125 C, 1.71 V | 15 to 38 | 16 to 36 | 503.611 | 1251.79 | 24.896 |

Each figure equals that of the clean-clone CI run of commit 2b28398 at the same point, as do serving_step_max_pct, guard_fine_min_pct and guard_kvco_max_mhz_v at tt, ss and ff (`signoff sim signoff/elkdroopclock.toml ring` at each point alone with `-j 1`, extracted ring, deck of commit f1c6fc2).

At tt the deck of commit 83c6c5b took 279.2 s of CPU (user and system) and the new one 229.9 s, run side by side. The new deck took 208.5 s at ss, 318.0 s at ff, 235.1 s at ss, -40 C, 1.71 V and 234.2 s at ff, 125 C, 1.71 V. Runs of the same deck on this shared machine vary by up to about 20% (303.9 and 279.2 s for the deck of 83c6c5b at tt).

## Tap loaded by the divider's input buffer

With div16_input alone on the tap (its first stage's clock gates and wire as 7 fF on ckd) and the low-edge rule, the bench took 147.7 s at tt, 117.4 s at ss, 136.9 s at ff, 129.2 s at ss, -40 C and 115.5 s at ff, 125 C, about half the whole divider's time. The deck included spice/div16.spice for the buffer, since signoff supplies only the cells that a deck instantiates and drops the file's div16 itself. The change was taken out again because the range and overlap figures moved by more than 0.01%:

| point | f_low_mhz | f_high_mhz | overlap_min_mhz |
|---|---|---|---|
| tt | 473.763 to 473.719 | 1282.83 to 1282.83 | 24.094 to 24.093 |
| ss | 334.39 to 334.292 | 951.288 to 951.284 | 16.726 to 16.715 |
| ff | 676.14 to 676.131 | 1729.38 to 1729.36 | 34.692 to 35.107 |
| ss, -40 C, 1.71 V | 359.588 to 359.632 | 1063.88 to 1063.88 | 18.895 to 18.877 |
| ff, 125 C, 1.71 V | 503.611 to 504.05 | 1251.79 to 1251.78 | 24.896 to 25.334 |

The first value is the whole divider's (clean-clone CI run of commit 2b28398), the second the buffer's (deck of commit 2a39f8d, extracted ring).

The shifts are the bench's reading scatter, not the load. A scratch transient of the buffer driven from a 300 ohm source matched the whole divider's ckd edges at tt with about 5.5 fF on ckd. With 5.5 fF in place of 7 fF the tt points moved by 0.024% on average and by up to 0.18%, as far as either load moved them from the whole divider, and f_low_mhz read 473.596 MHz. A 1 aF capacitor on div in the whole-divider deck moved one point of 576 by 0.014% and no figure. Bands 0 to 15 moved by under 0.005% on average, bands 16 to 63 by 0.01 to 0.06%. Each point is the mean of about three periods between edges interpolated on a grid of a fiftieth of a period, and the simulator places that grid by every device in the deck, so taking out the divider's stages moves each reading by a few picoseconds.

The gain figures scatter further. At tt held_kvco_min read 24.37 MHz/V with the whole divider and 22.46 and 29.70 MHz/V with the buffer at 5.5 and 7 fF, and guard_kvco_min_mhz_v 33.74, 34.14 and 32.92 MHz/V. Until each point is read over more periods, only changes that leave the deck's devices as they are keep the figures within 0.01%.

## Time-out

The bench's minutes are 30, about six times its slowest point above (ff, 318 s), because a time-out counts wall time on a shared machine (doc/notes/block-bench-time.md).
