# Model: fitted band curves

## Failure

A model bench that reads fewer control points may stand in for the full sweep in CI only where a fit of each band's curve gives the held window's bandwidth and phase margin within 1% of the full sweep at every CI point (tt, ss, ff and both crossings). The best fit found, a cubic through seven points, misses that at ss, ff and ff, 125 C by up to 1.36%, and end to end at tt it moved the least bandwidth by 1.5%. So CI keeps the full sweep (the bench's default), and the fitted form stays behind `MODEL_SWEEP=fit` with the comparison below as its record. The CPU that it would have saved, 16 to 20% of the bench a point or about 12 CPU-minutes a CI run, is not saved.

## Design

With `MODEL_SWEEP=fit` the model bench reads each serving band at seven points of its fine grid at each vcore level, in place of every point. The grid runs from just below `lo_on_v` to just above `hi_on_v` in n equal steps of at most vdda/16 (n is 9 or 10 at the CI points), and the bench reads the grid indices round(jn/6) for j = 0 to 6, so both ends of the grid are always read. The bands outside the serving set keep their three points of the first pass.

The model fits each serving band's points at each level with a least-squares cubic in vctrl, and Kvco at any point of the held window is the slope of that cubic. The parameter file carries the points as `fit` and `fit_high` lines (model/README.md), and the bench prints `fit_misfit_max_pct`, the largest distance of a point from its fit. By default (`MODEL_SWEEP=full`) the bench reads every grid point and writes `curve` lines, which the model interpolates as before. `make model-full-sweep` runs that full sweep at CI's five points one after another and checks the fit on the same readings with `elkmodel fit-check` (build/model_full/POINT.log).

In the full sweep the fine pass takes about half of the bench's wall time with its four parts side by side (129 of 251 s at ss, -40 C, 1.71 V, and 192 of 349 s at tt). With seven points in place of ten or eleven, each band's transient in that pass is a quarter to a third shorter, not more, because the first point's settle and the step to the higher vcore stay.

## Why a fit

Neighbouring grid points differ by about 4 MHz, while a reading scatters by 0.03 to 0.06 MHz (median over the serving bands and levels, 0.13 MHz at most). These figures are the residuals of a cubic through all points of each band, so they also hold any shape that a cubic cannot follow. The interpolated curve passes through every reading, and its local slope therefore scatters by 1 to 2% of Kvco in the median band and by up to 4.5% in the worst. The held window's extremes are taken over about 30 bands and seven vcore levels, so they fall on the tails of that scatter. A fit averages the scatter and keeps the smooth shape, including the knee near the low held edge that some bands show at the higher vcore.

## Comparison with the full sweep

Each CI point was run once with the full sweep: `signoff sim signoff/elkdroopclock.toml model -j 1` with `--corner tt --at temp=27 --at vdd=1.8 --at vcore=1.8`, `--corner ss --at temp=125 --at vdd=1.71 --at vcore=1.71`, `--corner ff --at temp=-40 --at vdd=1.89 --at vcore=1.89`, `--corner ss --at temp=-40 --at vdd=1.71 --at vcore=1.71` and `--corner ff --at temp=125 --at vdd=1.71 --at vcore=1.71`, on the tree of commit 862bd22 with benches/model.sh as committed. All figures come from the model on the block figures of the drawn blocks as extracted, with outdiv as schematic. `elkmodel fit-check PARAMS 7 OUT` then judged the held window on each run's params.txt three ways: as interpolated (full), refit to the seven points that the bench reads (fitted), and with every point fitted (all fitted).

| point | figure | full | fitted | all fitted | fitted against full | fitted against all fitted |
|---|---|---|---|---|---|---|
| tt | bw_min (MHz) | 1.800 | 1.798 | 1.793 | -0.10% | +0.28% |
| tt | bw_max (MHz) | 3.092 | 3.066 | 3.065 | -0.84% | +0.02% |
| tt | pm_min (deg) | 57.87 | 58.10 | 58.10 | +0.38% | -0.01% |
| ss | bw_min (MHz) | 1.456 | 1.454 | 1.463 | -0.11% | -0.61% |
| ss | bw_max (MHz) | 2.772 | 2.802 | 2.801 | +1.09% | +0.03% |
| ss | pm_min (deg) | 53.20 | 52.85 | 52.86 | -0.67% | -0.02% |
| ff | bw_min (MHz) | 1.684 | 1.707 | 1.708 | +1.31% | -0.06% |
| ff | bw_max (MHz) | 3.032 | 3.042 | 3.045 | +0.35% | -0.09% |
| ff | pm_min (deg) | 64.20 | 64.14 | 64.12 | -0.11% | +0.03% |
| ss, -40 C, 1.71 V | bw_min (MHz) | 1.952 | 1.972 | 1.972 | +1.00% | -0.02% |
| ss, -40 C, 1.71 V | bw_max (MHz) | 3.049 | 3.038 | 3.037 | -0.37% | +0.03% |
| ss, -40 C, 1.71 V | pm_min (deg) | 52.86 | 52.98 | 52.99 | +0.23% | -0.02% |
| ff, 125 C, 1.71 V | bw_min (MHz) | 1.328 | 1.310 | 1.318 | -1.36% | -0.62% |
| ff, 125 C, 1.71 V | bw_max (MHz) | 2.639 | 2.654 | 2.653 | +0.60% | +0.05% |
| ff, 125 C, 1.71 V | pm_min (deg) | 65.34 | 65.23 | 65.24 | -0.17% | -0.01% |

The fit of all points differs from the interpolated full sweep by up to 1.38% (bw_min at ff), so the differences of 1.0 to 1.4% in the fitted column at ss, ff and both crossings come from the fit itself and not from the fewer points. Seven points hold every figure within 0.62% of the fit of all points at every CI point. Against the full sweep as interpolated, the 1% of the plan is not met at ss (bw_max +1.09%), ff (bw_min +1.31%) and ff, 125 C (bw_min -1.36%), and it is met at tt and ss, -40 C.

The point count was chosen from the same five runs. The worst difference over the five points and the three figures, for each count:

| points read | worst against full | worst against all fitted |
|---|---|---|
| 4 | 1.77% | 1.44% |
| 5 | 3.41% | 2.69% |
| 6 | 1.87% | 1.13% |
| 7 | 1.36% | 0.62% |
| 8 | 1.21% | 1.27% |
| 9 | 1.65% | 0.75% |
| all (10 or 11) | 1.38% | 0 |

Seven is the fewest that holds 1% against the fit of all points. The worst case does not fall steadily with the count, because each count reads other grid points near the knee of band 47 at ff, 125 C, 1.89 V of vcore, where the least bandwidth falls.

## Other figures

The model's cases on each run's params.txt refit to seven points (`elkmodel refit`, then `elkmodel cases`, and the jitter estimate on the run's own noise figures) against the run's own figures:

| point | lock misses | lock time max (us) | droop slips | held start misses | skew misses | rail drift slips | rj (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0, 0 | 9.82, 9.82 | 1, 1 | 0, 0 | 0, 0 | 0, 0 | 2.119, 2.113 |
| ss | 0, 0 | 10.38, 10.21 | 2, 2 | 0, 0 | 0, 0 | 0, 0 | 2.494, 2.482 |
| ff | 0, 0 | 9.72, 10.44 | 1, 1 | 0, 0 | 0, 0 | 0, 0 | 1.952, 1.949 |
| ss, -40 C, 1.71 V | 0, 0 | 9.72, 9.71 | 5, 5 | 0, 0 | 0, 0 | 0, 0 | 1.878, 1.900 |
| ff, 125 C, 1.71 V | 0, 0 | 9.98, 10.44 | 1, 1 | 0, 0 | 0, 0 | 0, 0 | 2.499, 2.516 |

Random jitter moves by 1.2% or less. The longest lock time moves by one band step (about 0.7 us) at ff and ff, 125 C, where one case of the matrix now steps the band once more, and stays inside the 15 us row.

## The bench end to end

The bench with seven points was run through `signoff sim signoff/elkdroopclock.toml model -j 1` at tt (`--corner tt --at temp=27 --at vdd=1.8 --at vcore=1.8`) and at ss, -40 C, 1.71 V, on the same tree as the full runs, each timed by /usr/bin/time. Both ran beside the simulations of other work on the 8-core machine (load average 5 to 8), so the CPU times carry some of that load.

| figure | tt, full | tt, fitted | ss, -40 C, full | ss, -40 C, fitted |
|---|---|---|---|---|
| bw_min (MHz) | 1.800 | 1.772 | 1.952 | 1.940 |
| bw_max (MHz) | 3.092 | 3.078 | 3.049 | 3.057 |
| pm_min (deg) | 57.87 | 57.99 | 52.86 | 52.77 |
| rj (ps) | 2.119 | 2.127 | 1.878 | 1.886 |
| lock misses | 0 | 0 | 0 | 0 |
| lock time max (us) | 9.82 | 10.44 | 9.72 | 10.38 |
| droop slips (stretch row) | 1 | 2 | 5 | 5 |
| fit_misfit_max_pct | | 0.019 | | 0.021 |
| CPU time (user and system) | 699 s | 557 s | 637 s | 527 s |
| wall time | 357 s | 260 s | 258 s | 235 s |

Every row of the model bench in signoff/elkdroopclock.limits.toml and signoff/elkdroopclock.toml holds at both points with the fitted sweep, and the stretch row droop_no_slip stays missed as before. At tt the first reading of each band, which settles the same way in both sweeps, agrees with the full sweep's within 1 ppm on average. Every later reading, which now follows a larger step of vctrl, reads about 50 ppm lower than the full sweep's at the same vctrl, with 60 to 100 ppm rms between bands. The least bandwidth at tt therefore moves by -1.5% end to end, against -0.1% when the full sweep's own readings are refit, which is the size of the reading scatter described above. At tt the lowest lock point of the matrix moves from band 21 at 0.764 V to band 18 at 0.713 V, and the droop case started there slips once, and the band of least gain at the held edges moves from 29 to 27, where the droop at the low edge still slips once.

A first fitted run at tt, whose sweep parts ran one at a time, printed the same figures in 536 s of CPU time.

The fault wide_fine_slices was run on the fitted bench at ss, -40 C, 1.71 V (the patch applied to a copy of the same tree, `make -B extracted`, then `signoff sim` at that point). Its rows still miss, with bandwidth_max_ss_cold at 4.78 MHz and phase_margin_ss_cold at 33.6 deg, in 554 s of CPU time and 199 s of wall time with the four sweep parts side by side.
