# Model: the loop judged over the held window

## Design

TRACK leaves a lock point alone anywhere from lo's assert level (`lo_on_v`, about 0.22 of vdda) to hi's (`hi_on_v`, about 0.77), and drift in temperature or vcore moves it across that range after the search. The model bench therefore judges bandwidth, phase margin and random jitter over that whole held window, and no longer only at the lock points that its cases reach.

The band sweep settles every point. Each band runs as one transient, with vctrl stepped from a stiff source. Every point waits 24 ns, three time constants of the header's bias, and is then read as the mean frequency over at least 16 ring periods. The fine pass steps vctrl by a sixteenth of vdda, so about 5% of a small bias shift is left when a window opens. The length of each window is counted in periods of the same point in the band before, with 5% added because the next band runs up to 2.6% slower, so no hold is set in seconds. The first pass takes all 64 bands at vdda/6, vdda/2 and 5/6 of vdda in four parts side by side, with the supply windows at 90 mV less vcore in every eighth band and the last. The divider delay is read over the whole transient of the band nearest 800 MHz, and the window comparator's thresholds come from their own bench. The bands that run inside 704 to 896 MHz somewhere in the held window, with one more band on either side, then run again at every sixteenth of vdda from 3/16 to 13/16, again in four parts, and keep the first pass's points at vdda/6 and 5/6 of vdda. Where both passes measured a point, the fine pass's reading is kept. The parameter file has `curve` lines with those points for the serving bands and three points for the others. Because every point is settled, the earlier run of one band after 300 ns, to which the whole table was scaled, is gone.

`elkmodel cases` first judges the held window. On a grid of vdda/64 from `lo_on_v` to `hi_on_v` it linearises the loop in every band whose curve runs inside 704 to 896 MHz there, and it refuses a serving band whose points lie more than vdda/16 apart across the window. The bandwidth and phase margin figures are the worst over these points and the lock points, each printed with its band, vctrl and Kvco. The jitter estimate runs once for every band that reaches 800 MHz inside the held window, at that point, with the noise bench's figures from the centre band, and `rj_ps` is the worst of them.

The droop, sample-skew and rail-drift cases also start from both edges of the held window, 0.02 of vdda inside `lo_on_v` and `hi_on_v`, in the band with the least Kvco over the window among those that run inside 704 to 896 MHz at both starts. Each start locks at the band's centre and walks the reference to the start in 200 steps at 0.05% of its frequency a microsecond. A start that lands in another band, steps the band, drops lock or slips on the way, or ends more than 0.004 of vdda from its target, counts in `held_start_misses`, which has a row of its own. Vcore rises the ring's frequency and vctrl rises to take it back, so the rail drift from the high edge starts at 1.71 V and ramps up first, and the one from the low edge starts at 1.89 V and ramps down first. Each ramp thus pushes vctrl out through its own edge, and TRACK must step the band at once. The other direction from an edge would first carry vctrl across the window, as the 800 MHz case already does. At the rail's far end the least-gain band can need a reference outside 44 to 56 MHz at the edge, so each rail drift from an edge starts in the nearest band whose edge reference lies inside that range.

## Edge starts at ff

With the starts 0.01 of vdda inside the assert levels, every edge start at ff (-40 C, 1.89 V) stepped the band twice on the walk, in band 59 at both edges, and held_edge_starts read 12 and sample_skew_misses 8 (clean-clone CI run of commit 73b32cf). The ripple on vctrl reached lo's and hi's thresholds from there. At 0.02 of vdda every start was reached at all five points. The rail drift from the high edge at ff then started in band 59 at vcore 1.71 V with a 36.5 MHz reference, outside the specification, and ran off the slow end of the bank (326 slips), so that case now starts in the nearest band whose edge reference lies in 44 to 56 MHz, band 41 at 44.2 MHz. On the parameter files of that CI run every edge case then held at tt, ss, ff and both crossings (`elkmodel cases` on each point's params.txt).

The loop bench keeps its own sweep of one band, seven points after 300 ns and 200 ns more a point. With the new band table and curve lines its model_agreement at tt reads 5.61% (`signoff sim signoff/elkdroopclock.toml loop --corner tt -j 1` on commit 9e93565, extracted ring, 572 s of CPU).

## Run time

At tt the sweeps dominate. About 460 points of 40 ns and 17 periods each, at 50 steps a period, come to about 1.3 million time steps. `signoff sim signoff/elkdroopclock.toml model --corner tt -j 1` on the tree of commit a3033ea, with the extracted ring, took 1738 s of user CPU and 13 s of system time (29 CPU-minutes) in 8 min 48 s of wall time. The first pass took about 4 min 50 s of wall time on four cores, the second, 20 bands, about 3 minutes, and the noise bench and the cases about a minute. The same bench at tt, 125 C, 1.71 V (`--at temp=125 --at vdd=1.71 --at vcore=1.71`, commit d9aa8a0) took 1460 s of user CPU and 10 s of system time in 7 min 41 s. Both are well over the plan's 12 CPU-minutes a corner. The settle takes about two thirds of each point's time. The serving bands' points at vdda/6, vdda/2 and 5/6 of vdda are read in both passes, and div16, which only the centre band's divider delay needs, runs in every band. The bench's `minutes` is 30.

At tt, -40 C, 1.71 V the operating point fails gmin and source stepping, as in the ring bench there (ring-held-window.md), and ngspice falls back to a pseudo-transient start. Later transients of one run usually start from the last solution and converge at once, but in each part some bands fail again, and each such start took 6 to 17 minutes of CPU. `signoff sim signoff/elkdroopclock.toml model --corner tt --at temp=-40 --at vdd=1.71 --at vcore=1.71 -j 1` on commit a111a30 had finished 8 of the 64 bands of the first pass after 18 minutes of wall time and 4421 s of CPU, and was stopped there without figures. At that rate the point would take several hours.

## Figures with the lvt legs

All figures come from the model on block figures of the extracted ring and the schematic of the other blocks.

| figure | tt, 27 C, 1.8 V | tt, 125 C, 1.71 V |
|---|---|---|
| held window | 0.395 to 1.392 V, 573 points | 0.377 to 1.327 V, 513 points |
| least bandwidth | 0.330 MHz, band 33, 0.395 V, 8.2 MHz/V | 0.520 MHz, band 22, 0.377 V, 12.8 MHz/V |
| greatest bandwidth | 3.61 MHz, band 16, 1.392 V, 68.6 MHz/V | 2.94 MHz, band 8, 1.327 V, 56.8 MHz/V |
| least phase margin | 50.2 degrees, band 16, 1.392 V | 55.4 degrees, band 8, 1.327 V |
| bandwidth at lock points | 1.88 to 2.96 MHz | 1.32 to 2.47 MHz |
| random jitter | 4.96 ps, band 25, 0.407 V | 4.13 ps, band 16, 0.578 V |
| lock misses | 0 of 441 | 0 of 441 |
| edge band, least Kvco | band 28, 11.9 MHz/V | band 21, 13.2 MHz/V |
| droop slips | 1, at the low held edge | 2, at the lowest lock point and the low held edge |
| droop searches, skew misses, held start misses | 0, 0 of 18, 0 | 0, 0 of 18, 0 |
| rail drift drops, slips | 0, 0 | 0, 0 |

The tt column is the run of commit a3033ea above, and the 125 C column the run of commit d9aa8a0. An earlier run at 125 C on commit a3033ea stopped in its cases on the check of the curve spacing, because the sweep prints vctrl to six digits, and commit a111a30 allows for that.

The least bandwidth misses the 1 MHz row at both points, at the bottom of the held window, where the fine legs of this ring add little gain. The loop's gain at the lock points alone still reads 1.32 MHz or more.

## Figures with the native legs

With the native clip legs drawn and the pull-ups of commit eefe1de, every bandwidth and phase margin row holds over the held window at the three corners and both crossings. The figures come from the model on block figures of the extracted ring, model bench in the clean-clone CI run of commit 2b28398, and the edge cases at every point equal those of `elkmodel cases` on the parameter files of the run of commit 73b32cf.

| figure | tt | ss | ff | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| least bandwidth (MHz), band, vctrl | 1.82, 27, 1.392 V | 1.60, 11, 0.371 V | 1.55, 59, 1.458 V | 2.05, 14, 1.319 V | 1.54, 35, 0.382 V |
| greatest bandwidth (MHz), band, vctrl | 2.83, 16, 0.898 V | 2.76, 1, 0.992 V | 2.57, 40, 0.768 V | 3.06, 5, 0.924 V | 2.63, 17, 0.907 V |
| least phase margin (deg) | 61.6 | 56.5 | 68.1 | 55.6 | 66.6 |
| random jitter (ps), band | 1.99, 22 | 2.22, 5 | 1.96, 47 | 1.76, 9 | 2.27, 26 |
| lock misses of 441 | 0 | 0 | 0 | 0 | 0 |
| droop slips (stretch row) | 1 | 2 | 1 | 3 | 1 |

Run time fell with the settle of 24 ns and the shorter fine pass to 17 to 27 CPU-minutes a point (user time of `signoff sim` of single points on commit 73b32cf: 16.8 at ss, 17.1 at ss, -40 C, 23.3 at ff, 125 C and 26.9 at ff).

