# Loop model

The model is an event-driven simulator of the whole loop, built around the Verilated control logic (`elkdroopclock_ctrl`). Between events every analog quantity follows a known law, so the simulator jumps from one event to the next without a time step.

## Loop

| quantity | model |
|---|---|
| detector | output at `pd_high_v` while ref XOR div is true and at `pd_low_v` otherwise, through `rpd_ohm`; hold forces the ref input low |
| filter | ladder of R1, C1, R2, C2 driven through `rpd_ohm`, advanced in closed form between events (two real poles) |
| ring | frequency interpolated from the band's curves (monotone cubic through the points of each, linear beyond them), straight in vcore between the curve at 1.71 V and the curve at 1.89 V |
| ring phase | integral of the frequency along the exact vctrl trajectory, solved for each ring edge by Gauss-Legendre sub-steps and a root find |
| dividers | div toggles every 8 ring edges and div4 every 2, each after its measured delay |
| window comparator | lo and hi set and cleared at their own thresholds, so the measured hysteresis is kept |
| output divider | /1, /2, /4 and code 11 (output low); a new select takes effect at a ring edge while the output is low |

Events are reference edges, ring rising edges, the delayed divider edges, detector transitions, window crossings and the corners of a vcore ramp or droop. The logic sees clk_ref, clk_div and div4 edges and is evaluated at each of them.

## Sample skew

In the routed logic the phase-pattern flops (the first stages of div_rise_sync and div_fall_sync) see clk_ref later than the detector does, and clk_div later than the divider drives it. The sample skew s is the clk_ref arrival at those flops minus the clk_div arrival at their D pins, so the flops sample clk_div at t + s for a reference edge at t. The model applies s to the logic's own copies of the clock inputs and leaves the detector's untouched. A positive s delays the logic's clk_ref by s, and a negative s delays its clk_div and div4 by -s. Both are events of the model, so the samples are exact for any s. With s > 0 the logic's outputs (band, hold, ring enable) also follow the reference edge by s, as they do behind a real clock tree.

The clock-tree file that the logic's flow writes gives s in ns over the slow and fast corners. Blank lines and text after `#` are ignored, and every other line must read `name = value`.

| name | meaning |
|---|---|
| `sample_skew_min_ns` | least sample skew |
| `sample_skew_max_ns` | greatest sample skew |

Other names are read and not used. `read_clock_tree` throws on a missing file, a missing or repeated name, a garbled line or value, and a least skew above the greatest.

The linearised loop gives bandwidth and phase margin at a lock point. The open loop is

L(s) = Kpd 2 pi Kvco H(s) e^(-s tau) / (N s)

with Kpd = (pd_high_v - pd_low_v) / pi, Kvco the slope of the band's curve at the lock point's vctrl, H(s) the ladder with the detector's resistance in series with R1, tau the divider delay and N = 16. The bandwidth is the -3 dB frequency of N L / (1 + L), and the phase margin is taken where |L| = 1.

## Parameter file

A parameter file holds every figure of one corner. Blank lines and text after `#` are ignored. Scalar entries are lines `name = value` in SI units, and each must appear exactly once.

| name | meaning |
|---|---|
| `vdda_v`, `vcore_v` | rails at which the figures were taken |
| `pd_high_v`, `pd_low_v` | detector output levels into the filter |
| `rpd_ohm` | detector output resistance |
| `r1_ohm`, `c1_f`, `r2_ohm`, `c2_f` | ladder fitted to the filter's AC response |
| `div_delay_s`, `div4_delay_s` | ring rising edge to div and div4 edge |
| `lo_on_v`, `lo_off_v` | lo is asserted when vctrl falls below `lo_on_v` and released above `lo_off_v` |
| `hi_on_v`, `hi_off_v` | hi is asserted when vctrl rises above `hi_on_v` and released below `hi_off_v` |

The band table has one line for each code that was measured at the lower vcore level, in one of three forms, and with two levels one `curve_high` or `fit_high` line for each of the same codes at the higher level:

```
band CODE F1 F2 F3 F4 F5 F6 F7
curve CODE V1 F1 V2 F2 ... VN FN
fit CODE V1 F1 V2 F2 ... VN FN
curve_high CODE V1 F1 V2 F2 ... VN FN
fit_high CODE V1 F1 V2 F2 ... VN FN
curve_vcore_low_v = 1.71
curve_vcore_high_v = 1.89
```

In a `band` line F1 to F7 are the ring frequency in Hz at vctrl of 1/6, 1/4, 3/8, 1/2, 5/8, 3/4 and 5/6 of `vdda_v`. A `curve` or `curve_high` line gives its own points, vctrl in volts and frequency in Hz, at least three of them, with vctrl rising, and the model interpolates them. A `fit` or `fit_high` line gives at least four such points, and the model takes the least-squares cubic through them:

f(v) = a0 + a1 x + a2 x^2 + a3 x^3, x = (v - vc) / h

with vc and h the centre and half width of the points' span, and Kvco = df/dv. Beyond the end points a fitted curve runs straight on its end slope, as an interpolated one does. A fit whose slope changes sign between the end points is refused, since the points are then not one band's. The frequency at any vcore is the straight line through the band's two curves at that vctrl, extended beyond the levels, and Kvco is the same line through their slopes. Without the two level entries there must be no `curve_high` line, the curves hold at `vcore_v` alone and vcore is ignored, which only the loop bench's one-band table uses.

The model bench writes both levels for all 64 codes. The bands that serve 704 to 896 MHz somewhere in the held window at some vcore from 1.71 to 1.89 V are read on a grid of steps of at most vdda/16 from just below `lo_on_v` to just above `hi_on_v`. The bench reads seven points of that grid at each level and writes them as fit lines, and `MODEL_SWEEP=full` reads every point and writes curve lines (doc/notes/model-sweep-fit.md). Every other band has three points at the lower level (`lo_on_v`, vdda/2 and `hi_on_v`), and its higher curve is the lower one scaled by the ratio of the two levels at vdda/2, measured in every eighth band and interpolated between them. A comment line names those bands. Its cases refuse a table with fewer than 64 codes, and using a code that is not in the table is an error.

`read_params` throws, naming the file and line, on a missing, repeated, unknown or garbled entry, a band given twice at one level, a `band` line with other than seven positive frequencies, a curve line with fewer than three points, a fit line with fewer than four or whose fit turns, an odd count of numbers, vctrl that does not rise or a frequency that is not positive, a file with no band line, one level entry without the other, levels out of order, a band without its curve at both levels, `curve_high` lines without the levels, or threshold pairs in the wrong order (`lo_on_v` above `lo_off_v`, `hi_off_v` above `hi_on_v`).

## Programs

`make model` builds the Verilated logic, the library (`build/model/libelk.a`), the model bench's program `build/bin/elkmodel` and the noise program `build/bin/jitter`. `make -C model test` runs the analog unit tests. A program that drives `elk::Loop` includes `model/loop.h` and links `build/model/libelk.a` with `-pthread`, since the archive also holds the Verilated logic and its runtime.

| command | output |
|---|---|
| `elkmodel cases PARAMS CLOCK_TREE` | the figures of the model bench (below) |
| `elkmodel held PARAMS` | bandwidth and phase margin over the held window (below), without the cases |
| `elkmodel serving-bands PARAMS` | the codes that run inside 704 to 896 MHz somewhere in the held window at some vcore of the rail grid |
| `elkmodel loop-params PARAMS DIR` | the linearised loop at the 800 MHz point of every band that reaches it inside the held window, at vcore 1.71 V, the corner's vcore and 1.89 V, one file a point in DIR in the form that `jitter` reads, and a line `BAND VCTRL VCORE FILE` for each |
| `elkmodel step PARAMS BAND WAVE RELEASE [OUT]` | the model from a transistor run's state at RELEASE, the end of hold (`v(ref_clk)`, `v(div_clk)`, `v(vctrl)`), with the logic bypassed, and `step_error_pct`; the filter's state is fitted to vctrl over the last two reference periods of hold, and OUT receives both responses averaged over each reference period |
| `elkmodel fit-lpf AC_FILE` | R1, C1, R2, C2 fitted to the filter's transfer and input impedance, and the rms misfit |
| `elkmodel band-table PERIODS [--fit] WINDOWS PREFIX [[--fit] WINDOWS PREFIX]...` | the band table from the ring sweeps' windows, each point the mean frequency over at least PERIODS whole periods; a later sweep's points at one level replace all of an earlier one's in the bands it holds there, and the points of a sweep marked `--fit` are written as fit lines, with a comment line `# fit_misfit_max_pct` giving the largest distance of a point from its fit |
| `elkmodel refit PARAMS COUNT` | the parameter file with every curve of COUNT points or more cut to COUNT of them, at the grid indices round(j (n - 1) / (COUNT - 1)) that the bench reads, as fit lines |
| `elkmodel fit-check PARAMS COUNT OUT` | the held window's least and greatest bandwidth and least phase margin on PARAMS as interpolated, on a fit of all its points and on its refit to COUNT points (written to OUT), with the differences; fails when the refit moves a figure by more than 1% from the fit of all points |
| `elkmodel divider-delay WAVE DIVIDER CK_LEVEL DIV_LEVEL FROM TO` | mean delay from the ring rise that causes each div and div4 edge, traced through every stage of the divider instance DIVIDER |

A window file has lines `BAND VCTRL VCORE FROM TO`, the level of each point read from its vcore to the millivolt, and the wave of each band is PREFIX_BAND.txt. With one or two levels the table has one or two curves a band, and more levels are an error.

## Held window

TRACK leaves a lock point alone anywhere from lo's assert level (`lo_on_v`) to hi's (`hi_on_v`), and drift in temperature or vcore moves it across that range after the search. `judge_held` therefore linearises the loop at every vctrl of a grid no coarser than vdda/64 from `lo_on_v` to `hi_on_v`, both included, and at every vcore from 1.71 to 1.89 V in steps of 30 mV (the corner's vcore alone for a table of one level), in every band that runs inside 704 to 896 MHz there, and keeps the least and greatest bandwidth and the least phase margin with the band, vctrl, vcore and Kvco where each falls. A band judged must have points across the whole window at both levels, no more than vdda/16 apart or on a fit line, so that a scaled three-point curve is never judged. A curve scaled from the other level is never written as a fit. A held window that is empty, or one in which no point is judged, is an error.

## Cases

Each lock case starts with rst_n and pg high and en low, writes the preset band, raises en and runs until the lock flag is set, for at most 30 us. The flag must then hold for 2 us with no slip, so a lock on a wrong count or a slipping phase is a miss. Lock time is measured by `meas::lock_time` on the model's record of en and locked. The reference has 45% duty in every case but the skew cases.

The held edges are starts 0.02 of vdda inside `lo_on_v` and `hi_on_v`, so that the ripple on vctrl does not set lo or hi, in the band with the least Kvco over the held window among those that run inside 704 to 896 MHz at both starts. Each locks at the band's centre, walks the reference in 200 equal steps at 0.05% of its frequency a microsecond to where the band's curve puts the start, settles for 4 us and corrects once on the curve's slope if vctrl is more than 0.002 vdda off. A start that locks in another band, steps the band, drops lock or slips during the walk, or ends more than 0.004 vdda from its target, is counted in `held_start_misses` and, for a skew case, in `skew_misses`. The rail drift from an edge ramps vcore first in the direction that pushes vctrl out through that edge, so that TRACK must step the band at once, and then back.

Which end of the skew moves a sample nearer a clk_div edge depends on the lock phase and the duty, so the lock matrix, the droop cases and the rail drift run at `sample_skew_max_ns`, and the skew cases take both ends of the skew. Sixteen of them lock from the matrix's preset and reference at its lock points of lowest and highest vctrl and from the two held edges, with 45% and 55% duty, and must then keep the flag with no drop or slip for 256 reference cycles. Because the band search runs in every case, a case can settle in the next band rather than at the matrix's lock point, and the stderr line gives the band and vctrl that it reached. The other two are the rail drift at each end of the skew, which must end locked with no drop or slip. The rail drift is the case that can fail, because its band steps sweep the lock phase over the guarded window. A steady lock reads the same phase pattern at every cycle even with a sample picoseconds from a clk_div edge, since the model has no jitter and no flop aperture.

| figure | meaning |
|---|---|
| `lock_cases`, `lock_misses` | presets 0, 8, ..., 56, 63 against 44 to 56 MHz in 0.25 MHz steps |
| `lock_time_max_us` | longest time from en to the lock flag |
| `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg` | linearised loop over the held window and at every lock point reached, the worst of both |
| `bw_min_band`, `bw_min_vctrl_v`, `bw_min_kvco_mhz_per_v` | where the least bandwidth falls, and likewise `bw_max_*` and `pm_min_*` |
| `held_vctrl_min_v`, `held_vctrl_max_v`, `held_points` | the held window and the count of points judged in it |
| `lock_bw_min_mhz`, `lock_bw_max_mhz`, `lock_pm_min_deg` | the same at the lock points alone |
| `kvco_lock_min_mhz_per_v`, `kvco_lock_max_mhz_per_v` | oscillator gain at those lock points |
| `lock_phase_min_deg`, `lock_phase_max_deg` | detector phase at lock, folded into 0 to 180 degrees |
| `lock_vctrl_min_v`, `lock_vctrl_max_v` | vctrl at lock, averaged over 20 reference periods |
| `skew_cases`, `skew_misses` | the eighteen skew cases, and those that do not lock or do not hold |
| `droop_slips` | slips through a 90 mV, 100 ns droop with 2 ns edges, summed over five starts: the centre of the 50 MHz band, the lock points with the lowest and highest vctrl, and both held edges |
| `droop_slips_held_edges` | the same at the two held edges |
| `droop_slips_centre` | the same at the band centre alone |
| `droop_searches` | searches started by those droops |
| `droop_relock_max_us`, `droop_relocked` | time from the end of a droop to the lock flag, and whether every case holds lock 5 us after it |
| `rail_drift_lock_drops`, `rail_drift_slips`, `rail_drift_band_steps`, `rail_drift_locked` | locked at 800 MHz with vcore at 1.71 V, then vcore ramped to 1.89 V over 50 us and back over 50 us, and the same from each held edge; drops and slips summed, band steps the most of one case |
| `held_edge_band`, `held_start_misses` | the band of the edge starts, and the edge starts that were not reached |

The stderr of `cases` names every miss, the lock points of the least and greatest bandwidth, and each skew case with its band, vctrl, lock phase, the nearest clk_div edge to a sample and whether it held.
