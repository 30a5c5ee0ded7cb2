# meas

meas turns simulated waveforms into figures for the committed benches. It reads the output of the ngspice `wrdata` command, written after `set wr_singlescale` and `set wr_vecnames`, so the first line holds the column names (the first one is the time) and every following line holds one row of numbers. Signals are chosen by column name, ignoring case (`v(ck)`, `v(xdut.xring.n1)`, `i(vdd)`). Levels, times and frequencies are given in SI units as plain or exponent numbers (`0.9`, `1e-9`, `50e6`).

Each figure is printed on its own line as `name = value` with six significant digits. On any error a message goes to stderr, the exit status is non-zero and no figure is printed. Errors include a missing file or column, a garbled number, a line with too few or too many fields, a time that does not increase, an empty window (FROM not below TO) and too few edges for the measurement.

## Building

`make -C meas` builds `build/bin/meas` with its objects under `build/meas`. `make -C meas test` also builds and runs the tests, which print one line per failed case and a last line `N passed, N failed`.

## Edges

An edge is a crossing of LEVEL, placed by linear interpolation between the two samples either side. A sample exactly at LEVEL counts as high. No hysteresis is applied, so a bench must pick a level that the signal crosses cleanly. A window [FROM, TO] keeps the edges whose times lie inside it. Without a window the whole file is used.

## Commands

| Command | Figures |
|---|---|
| `period FILE SIGNAL LEVEL [FROM TO]` | `freq_mhz`, `period_ns` |
| `duty FILE SIGNAL LEVEL [FROM TO]` | `duty_min_pct`, `duty_max_pct`, `duty_mean_pct` |
| `stretch FILE SIGNAL LEVEL T_STEP CYCLES` | `stretch_pct`, `period_before_ns` |
| `pulse FILE SIGNAL LEVEL [FROM TO]` | `min_high_ps`, `min_low_ps`, `min_pulse_ps`, `min_period_ps` |
| `spur FILE SIGNAL LEVEL FREF FROM TO` | `spur_<k*FREF in MHz>_dbc` for k = 1 and 2 |
| `spur_windows FILE SIGNAL LEVEL FREF FROM TO DIV DIV_LEVEL CYCLES` | `spur_50_dbc`, `spur_100_dbc`, `spur_50_spread_db`, `spur_100_spread_db`, `spur_windows` |
| `lock FILE REF DIV LEVEL NCYCLES` | `locked`, `lock_phase_deg`, `phase_spread_deg` |
| `lock_time FILE ENABLE LOCKED LEVEL` | `locked`, `lock_drops`, `lock_time_us` |
| `mean FILE SIGNAL FROM TO` | `mean` |
| `delay FILE SIGNAL LEVEL SIGNAL LEVEL RULE [SIGNAL LEVEL RULE]... [FROM TO]` | `delay_ps`, `delay_edges`, `delay_stage<N>_ps` |
| `bands TABLE [GUARD_FROM GUARD_TO F_FROM F_TO [HELD_FROM HELD_TO]]` | see below |

## Definitions

**period** is the mean time between consecutive rising edges in the window, that is the span from the first to the last rising edge divided by the number of periods. At least three rising edges are needed.

**duty** is taken per whole cycle, from a rising edge to the next, as the high time over the cycle length in percent. At least one whole cycle is needed.

**stretch** compares the periods after a disturbance at T_STEP with the periods before it. The reference is the mean of the last 8 whole periods that end at or before T_STEP. The figure is 100 (longest / reference - 1), where longest is the longest of the first CYCLES whole periods that start at or after T_STEP. A period that contains T_STEP is counted on neither side. The command fails when fewer than 8 periods precede the step or fewer than CYCLES follow it.

**pulse** reports the shortest high phase and the shortest low phase between consecutive crossings inside the window, the lesser of the two, and the shortest rising-to-rising period. The window must hold at least one of each.

**spur** gives the reference spurs of the phase modulation, computed from the rising-edge times t_n in the window. A straight line t_n = a + nT is fitted by least squares, which removes any residual frequency error. The phase error phi_n = 2 pi (t_n - a - nT) / T is weighted with a Hann window over the edge times and transformed at k FREF using the edge times themselves. The Hann gain is removed, so a sinusoidal phase modulation of amplitude beta reads beta at its offset, and the spur is 20 log10(beta / 2) dBc. The bench should give a window of a whole number of reference periods. The window must hold at least 8 edges and span at least two reference periods. The command refuses an offset 2 FREF at or above half the edge rate, where the spur would alias (a 200 MHz clock cannot be measured at 100 MHz offset). Figures are clamped at -200 dBc.

**spur_windows** cuts the record into windows of CYCLES whole cycles of the divided clock DIV, crossed at DIV_LEVEL, and reads the spurs of SIGNAL in each window as **spur** does. The windows start at the first rising edge of DIV inside [FROM, TO] and follow each other without overlap. Each holds the rising edges of SIGNAL from its first DIV edge up to, but not including, its last, and cycles left over at the end are dropped. `spur_50_dbc` and `spur_100_dbc` are the worst window at FREF and at 2 FREF, each taken on its own, and `spur_50_spread_db` and `spur_100_spread_db` are how far the best window lies below the worst. `spur_windows` is the number of windows. The names are fixed for the nominal 50 MHz reference, so a bench run at another FREF is judged by the same rows. At least two windows are needed, and every window must pass the checks of **spur**.

**lock** looks at the last NCYCLES periods of REF, each from one rising edge to the next. Every such period must contain exactly one rising edge of DIV. The offset of that edge from the start of the period, in degrees of the period, must spread (max - min) by less than 10 degrees. `locked` is 1 when both hold and 0 otherwise, and `lock_phase_deg` is the mean offset. In periods with more than one DIV edge the first is used. When DIV has no edge at all in those periods, `lock_phase_deg` is 0 and `phase_spread_deg` is 360. An unlocked loop is a valid result, and the command fails only on bad input or fewer than NCYCLES + 1 rising edges of REF.

**lock_time** takes the start at the first rising edge of ENABLE and the lock at the last rising edge of LOCKED after it. `locked` is 1 when LOCKED ends high and has not fallen since that edge, and only then is `lock_time_us` printed, as the time from start to lock in microseconds. `lock_drops` counts the falling edges of LOCKED after the start. A flag that was already high at the start and never rises again is not a lock. The command fails when ENABLE never rises.

**mean** is the trapezoidal time average over [FROM, TO], interpolating the signal at both ends. The window must lie inside the simulated time.

**delay** follows a clock through a chain of stages, such as a ring tap and the divider behind it. The first SIGNAL is the source. Each later SIGNAL is a stage driven by the one before it, crossed at its own LEVEL, and its RULE names the edges of the driving signal that make the stage's edges.

| RULE | A rising edge of the stage comes from | A falling edge comes from |
|---|---|---|
| `rise` | a rising edge | a rising edge |
| `fall` | a falling edge | a falling edge |
| `buffer` | a rising edge | a falling edge |
| `invert` | a falling edge | a rising edge |

Every edge of the last stage inside the window is paired with the latest edge of the driving signal that the rule allows, that edge with its own cause one stage further back, and so on to the source. `delay_ps` is the mean time from the source edge to the last stage's edge, and `delay_stage<N>_ps` is the mean share of the N-th stage after the source, so the stage figures add up to `delay_ps`. `delay_edges` is the number of last-stage edges used. Only these must lie inside the window, and the edges traced from them may lie before FROM.

The pairing is right while each stage's own delay is below the spacing of the edges that clock it, which doubles at every stage of a binary divider. A chain delay longer than the source's period is therefore read in full, where pairing the output directly with the latest source edge would give it modulo that period. Over the traced span, consecutive edges of a stage must come from consecutive clocking edges of the signal before it, and the command fails otherwise, as for a lost count, a glitch or stages given in the wrong order. A wrong rule can still pass with a delay that is off by part of a period, so the rules must follow the circuit. The command also fails on fewer than two edges of the last stage inside the window and on an edge with no clocking edge before it.

## Band table

`bands` reads lines of `band vctrl_volts freq_mhz` with the band as a whole number. Text after `#` is ignored. Points may come in any order. Every band needs at least three points, no vctrl value may repeat within a band, and at least two bands are needed.

The centre of a band is the middle of its vctrl range. Its frequency is interpolated linearly at that voltage, and its gain is the slope between the points either side of it (the two neighbours when a point lies exactly at the centre). Gains are magnitudes in MHz/V. Bands are taken in order of their number, and adjacent bands are neighbours in that order.

| Figure | Meaning |
|---|---|
| `f_low_mhz` | lowest frequency in the table |
| `f_high_mhz` | highest frequency in the table |
| `overlap_min_mhz` | least overlap of the frequency ranges of adjacent bands, negative for a gap |
| `step_max_pct` | largest step between the centre frequencies of adjacent bands, in percent of the faster one |
| `kvco_centre_min`, `kvco_centre_max` | least and greatest centre gain over the bands |
| `kvco_window_min` | least slope between adjacent points, over all bands |
| `fine_range_min_pct` | least over the bands of the smaller distance from the centre frequency to the band's highest or lowest frequency, in percent of the centre frequency |
| `kvco_centre_bNN`, `kvco_min_bNN` | centre gain and least slope of band NN (two digits) |

With the four optional arguments the command also judges the guarded window [GUARD_FROM, GUARD_TO] (volts) over the bands that serve the range [F_FROM, F_TO] (MHz). A band serves when the range of its own points, highest to lowest frequency, overlaps [F_FROM, F_TO], ends included. The points of every band must reach both ends of the guarded window. Inside it the curve is taken as the points that lie strictly between the ends, with the frequency at each end interpolated linearly (a point within a billionth of the band's vctrl span of an end is that end). The guarded centre is the middle of the guarded window, its frequency interpolated the same way. The command fails when fewer than two bands serve.

| Figure | Meaning |
|---|---|
| `serving_bands` | number of serving bands |
| `serving_band_first`, `serving_band_last` | lowest and highest serving band number |
| `serving_step_max_pct` | largest step between the guarded centre frequencies of adjacent bands that both serve, in percent of the faster one |
| `guard_fine_min_pct` | least over the serving bands of the smaller of two distances, from the guarded centre frequency up to the highest frequency in the guarded window and down to the lowest, in percent of the centre frequency |
| `guard_kvco_min_mhz_v`, `guard_kvco_max_mhz_v` | least and greatest slope between adjacent points of the guarded curve, over the serving bands |

With two more arguments the command also judges the held window [HELD_FROM, HELD_TO] (volts), which must lie either side of the guarded centre. The held curve of a band is built as the guarded one, and every band's points must reach both ends of the held window. Here a band serves when the range of its held curve overlaps [F_FROM, F_TO], ends included, so a band that reaches the served range only outside the held window is left out. Each slope is taken in the band's own direction across the held window (the sign of the frequency at HELD_TO less that at HELD_FROM), so an interval that runs against it reads negative. The command fails when no band serves.

| Figure | Meaning |
|---|---|
| `held_serving_bands` | number of bands that serve over the held window |
| `held_serving_band_first`, `held_serving_band_last` | lowest and highest of them |
| `held_kvco_min`, `held_kvco_max` | least and greatest slope between adjacent points of the held curve, over those bands, in MHz/V |
| `held_kvco_min_band`, `held_kvco_min_vctrl` | band of the least slope and the middle of its interval (volts), likewise `held_kvco_max_band` and `held_kvco_max_vctrl` |
| `held_fine_fast_pct` | least over those bands of 100 (f(HELD_FROM) / f(centre) - 1), with the guarded centre's frequency as f(centre), and its band in `held_fine_fast_band` |
| `held_fine_slow_pct` | least over those bands of 100 (1 - f(HELD_TO) / f(centre)), and its band in `held_fine_slow_band` |

The ring's frequency falls as vctrl rises, so the fast side lies at HELD_FROM and both fine ranges are positive for a working band. On an equal value the lower band number is reported.

The ring bench passes 1/4 and 3/4 of vdda, 704 to 896 MHz and the held window of its deck (0.22 and 0.78 of vdda), and measures every band at 1/6, 0.22, 1/4, 3/8, 1/2, 5/8, 3/4, 0.78 and 5/6 of vdda. The guarded centre is then vdda/2, the ends of both windows are measured points, the guarded curve has four segments and the held curve six.
