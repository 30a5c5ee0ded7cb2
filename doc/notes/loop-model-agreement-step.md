# Loop: model agreement on equal phase steps

## Cause

`make crossings` on the drawn blocks (commit 862bd22, design review, "Review of the fifth landing", W10) met model_agreement at every point but rails_apart_core_low (tt, 27 C, vdda 1.89 V, vcore 1.71 V), where it read 30.35% against the row's 20%. The largest difference was in the first reference period after release, 0.917 V on transistors against 0.898 V in the model, and the two responses then agreed within about 8 mV. The loop itself was not at fault. Two faults of the comparison made that figure.

The model started from one sample of vctrl and mid, taken at the reference's first rise. During hold vctrl carries the divider's 50 MHz ripple (about 30 mV in amplitude) and, on top of it, a ripple at three times the ring frequency. In the last 100 ns of hold that ripple is 2.39 GHz and 14 mV in amplitude at tt and 16 mV at rails_apart_core_low. It most likely couples from the ring's three nodes through the gates of the fine switches, which sit on vctrl. A single sample can therefore place the model's filter about 16 mV from the transistors' state, and the whole offset shows in the first period's average.

The step itself was left to chance. The reference first rose at 305 ns whatever the divider's phase was, so the transistors' peak deviation, which divides the error, ran from 63 mV at rails_apart_core_low to 418 mV at ss, -40 C. The same start offset that reads a few percent against a large step read 30% against a small one.

## Fix

### Equal steps

The loop bench (benches/loop.sh) now runs the hold phase alone first at every point, as the low-edge bench already did, and places the reference's first rise from the divider's last rises in it. With the divider 0.725 of a reference period behind a 45% reference, the detector's average is vdda/2, where the filter stands when hold falls. The reference is placed so that the divider starts 45 degrees further behind, at 0.85 of a period. This is a step of vdda/4 at the detector (0.45 V at 1.8 V). The transistors' peak deviation then lies between 181 and 365 mV at every point run, six or more times the divider's ripple in hold. With a 45% reference the slope that the loop locks on runs from 0.5 to 0.95 of a period, so the start lies 36 degrees inside its end.

The step is placed at the reference source. The pad and the receiver delay ref_clk by about 0.4 ns, so the phase at the detector's inputs (step_start_phase_deg, from a ref_clk rise to the next div_clk rise) reads 297.5 to 298.2 degrees against the 306 degrees placed. The bench prints step_ref_delay_ns and step_set_deg with its other figures. The hold deck adds 1.1 to 1.4 minutes of wall time to a run of 10 to 13 minutes.

The low-edge bench (loop_edge) keeps a step of zero, because its lock point lies about 40 degrees from the detector's fold (doc/notes/loop-low-edge.md). The macro's loop has no model and still starts at 305 ns.

### Model start

`elkmodel step` now starts the model at the divider's last edge before release (300 ns) instead of the reference's first rise. Until the reference first rises the detector follows the divider alone, so the model can start anywhere in that stretch. The filter's two capacitor voltages are fitted by least squares to vctrl over the two reference periods before the start. The fit runs through the model's own ladder, driven at pd_high_v while div_clk is high and at pd_low_v while it is low, so the 2.39 GHz ripple averages out. The model's divider is set from the run's first divider rise after the start and the divider delay, and its reference from the run's first reference rise, frequency and duty. The bench prints the fitted state as step_start_vctrl_v and step_start_mid_v.

The start is placed on a divider edge because an edge that is still on its way through the divider when the model starts is lost. Started at release itself, the ss run lost 2 ns of div high (div_clk fell 1.94 ns after release, from a ring edge before it), and its first period read 37 mV low.

The fit has a unit test (ladder_fit in model/tests/test_analog.cpp). A known state driven by a 50 MHz square wave is recovered within 1 mV of vctrl and 5 mV of mid through a 16 mV ripple at 2.39 GHz, where the last sample alone is more than 5 mV off. Inputs that are too short, of unequal length, out of order or without a drive at the first sample are refused.

## Attempts

Every attempt ran on the waveforms of the 45 degree step, by rerunning `elkmodel step` on the loop.txt and params.txt of the runs in the next section. The transistor runs repeat exactly, so the second row is also what signoff judged in the first runs of the fix.

| start of the model | tt | ss | rails_apart_core_low |
|---|---|---|---|
| one sample at the first reference rise, 45 degree step | 4.09% | 3.78% | 7.39% |
| state fitted at release | 3.37% | 15.90% | 3.44% |
| state fitted at the divider's last edge before release | 3.45% | 4.35% | 3.54% |

With the old start the first period still differed by 16 mV at rails_apart_core_low. With the final start the first period differs by 0.5 to 1.3 mV at these three points, and the largest difference (8 to 10 mV) comes in the third period, from the model's own dynamics.

## Figures

Every figure below comes from `signoff sim` of the loop bench (or loop_edge) with `-j 1`, on a copy of commit 862bd22 with the changes of this note, because outdiv's netlist in the work tree was being changed at the time. Every block is extracted but outdiv, which is simulated from its schematic, as in the main configuration. The corners were run with `--corner tt`, `ss` or `ff` on signoff/elkdroopclock.toml, and the crossings on signoff/crossings/crossings.toml with the settings of the Makefile's crossings target. The earlier figures come from other trees: the corners from the clean-clone CI run of commit 4902217 (doc/margins.rst), the crossings from `make crossings` on commit 1c67c19 with the ring alone extracted (doc/notes/crossings.md), and the 30.35% at rails_apart_core_low from the rerun on the drawn blocks.

| point | conditions | band | phase at the detector (deg) | peak deviation (mV) | first period difference (mV) | step_error_pct before (%) | step_error_pct (%) |
|---|---|---|---|---|---|---|---|
| tt | tt, 27 C, 1.8 V | 23 | 298.05 | 228.9 | 1.3 | 4.29 | 3.45 |
| ss | ss, 125 C, 1.71 V | 6 | 297.53 | 232.4 | 0.5 | 8.62 | 4.35 |
| ff | ff, -40 C, 1.89 V | 49 | 298.19 | 267.9 | 2.9 | 7.33 | 4.21 |
| rails_apart_core_high | tt, 27 C, vdda 1.71 V, vcore 1.89 V | 29 | 297.87 | 203.9 | 1.4 | 3.32 | 4.44 |
| rails_apart_core_low | tt, 27 C, vdda 1.89 V, vcore 1.71 V | 17 | 298.18 | 220.1 | 1.2 | 6.62, 30.35 drawn | 3.54 |
| ff_rc_high_27c | ff, res and cap high, 27 C, 1.71 V | 19 | 298.37 | 340.9 | 3.3 | 3.91 | 3.17 |
| ff_rc_high_125c | ff, res and cap high, 125 C, 1.71 V | 16 | 298.42 | 340.8 | 3.5 | 5.94 | 4.13 |
| ss_rc_low_27c | ss, res and cap low, 27 C, 1.71 V | 15 | 296.81 | 181.0 | 2.1 | 5.93 | 4.48 |
| ss_rc_low_125c | ss, res and cap low, 125 C, 1.71 V | 11 | 296.94 | 364.7 | 4.0 | 16.89 | 1.77 |
| ss_cold | ss, -40 C, 1.71 V | 10 | 297.25 | 281.8 | 1.1 | 5.94 | 2.99 |
| ff_hot | ff, 125 C, 1.71 V | 25 | 297.81 | 233.2 | 1.2 | 11.85 | 2.05 |

model_agreement is met at every point, the largest being 4.48% at ss_rc_low_27c. The other rows of the loop bench are met at every point as well.

| point | locked | spur_50_dbc | spur_100_dbc | power_mw |
|---|---|---|---|---|
| tt | 1 | -47.30 | -51.98 | 6.486 |
| ss | 1 | -57.79 | -57.99 | 4.833 |
| ff | 1 | -49.86 | -53.92 | 8.802 |
| rails_apart_core_high | 1 | -54.18 | -59.44 | 7.574 |
| rails_apart_core_low | 1 | -51.73 | -54.72 | 5.515 |
| ff_rc_high_27c | 1 | -56.49 | -58.75 | 5.912 |
| ff_rc_high_125c | 1 | -59.00 | -57.41 | 5.806 |
| ss_rc_low_27c | 1 | -47.55 | -49.35 | 4.922 |
| ss_rc_low_125c | 1 | -49.54 | -51.58 | 4.849 |
| ss_cold | 1 | -51.38 | -50.91 | 4.974 |
| ff_hot | 1 | -50.33 | -53.61 | 5.826 |

The low-edge bench keeps its zero step and takes the new model start. It was run at the three corners and at CI's two crossings (`signoff sim signoff/elkdroopclock.toml loop_edge` with the settings of the Makefile's loop-edge-points target), not at the other crossings. The earlier figures are those of doc/notes/loop-low-edge.md and doc/notes/crossings.md, made before div16 and outbuf were drawn.

| point | band (candidates) | reference (MHz) | locked at (V), model (V) | phase at the detector (deg) | model_agreement_low_edge before (%) | model_agreement_low_edge (%) |
|---|---|---|---|---|---|---|
| tt | 31 (15) | 45.342 | 0.4644, 0.4528 | 254.29 | 2.91 | 2.57 |
| ss | 11 (11) | 45.800 | 0.4413, 0.4258 | 253.53 | 4.07 | 3.65 |
| ff | 62 (23) | 44.875 | 0.4967, 0.4841 | 254.78 | 3.21 | 3.01 |
| ss_cold | 17 (11) | 44.709 | 0.4298, 0.4224 | 253.46 | 4.59 | 1.90 |
| ff_hot | 35 (17) | 44.462 | 0.4438, 0.4362 | 254.37 | 2.87 | 1.90 |

The ring and model benches of `make crossings` were not run. Their figures do not depend on the loop bench.
