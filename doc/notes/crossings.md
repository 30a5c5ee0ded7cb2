# Blocks at the crossings

The specification asks for each block's shortest bench at the crossings that its ranges allow before the corners count as closed. The ring, bias, droop and duty paths are recorded with the ring. This note covers vwin, outdiv, ref_rx, xor_pd, lpf and div16, each run once outside CI on the schematic.

| crossing | devices | temperature | vdda and vcore | res and cap | how it was set |
|---|---|---|---|---|---|
| slow and cold | ss | -40 C | 1.71 V | high, as at the ss corner | `signoff sim ... --corner ss --at temp=-40 --at vdd=1.71` (and `--at vcore=1.71` where the deck uses vcore) |
| fast and hot at low supply | ff | 125 C | 1.71 V | low, as at the ff corner | `signoff sim ... --corner ff --at temp=125 --at vdd=1.71` (and vcore) |
| ff with res and cap high | ff | -40 C | 1.89 V | high | the ff run folder's deck with parameters_res_high, parameters_cap_high and rescap/res_high__cap_high in place of the low ones |
| ss with res and cap low | ss | 125 C | 1.71 V | low | the ss run folder's deck with the res and cap files swapped to low |

The four scratch decks of ref_rx, xor_pd, lpf and div16 took the same model headers, copied from those run folders, and included the committed block files directly. They are not committed. Their tt runs are listed for comparison.

## Results

Every block works at every crossing and no project row is missed there. vwin was mended on the way (doc/notes/vwin-select-kick.md), and its final figures at the crossings are in doc/notes/vwin-design.md.

### vwin (committed bench)

| crossing | lo rise, fall (of vdda) | hi rise, fall (of vdda) | chatter | power (uW) | off current (uA) | input cap (fF) | kick (mV) | ripple (mV) |
|---|---|---|---|---|---|---|---|---|
| slow and cold | 0.2627, 0.2378 | 0.7607, 0.7391 | 0 | 33.1 | 0.025 | 13.3 | 0.61 | 19.8 |
| fast and hot, 1.71 V | 0.2621, 0.2394 | 0.7613, 0.7390 | 0 | 48.2 | 0.39 | 10.7 | 0.66 | 37.4 |
| ff, res and cap high | 0.2620, 0.2384 | 0.7612, 0.7391 | 0 | 42.9 | 0.027 | 12.0 | 0.73 | 21.4 |
| ss, res and cap low | 0.2623, 0.2394 | 0.7609, 0.7390 | 0 | 47.5 | 0.041 | 11.2 | 0.64 | 39.7 |

### outdiv (committed bench)

benches/outdiv.sp with its post script. Limits: shortest output phase 500 ps min, shortest period in the 01 and 10 swaps 2000 ps min.

| crossing | min_high_ps | min_low_ps | min_pulse_ps | min_period_ps | swap_min_period_ps |
|---|---|---|---|---|---|
| slow and cold | 562.8 | 550.8 | 550.8 | 1115.6 | 2224.9 |
| fast and hot, 1.71 V | 570.2 | 544.1 | 544.1 | 1114.6 | 2225.5 |
| ff, res and cap high | 562.9 | 552.4 | 552.4 | 1115.3 | 2227.5 |
| ss, res and cap low | 569.7 | 544.4 | 544.4 | 1115.5 | 2223.8 |

### ref_rx (scratch deck)

The deck swept the input up and down in DC (through 50 ohm) for the thresholds, then drove two receivers with 44 MHz at 45% duty and 56 MHz at 55% duty, 200 ps edges behind 50 ohm and 1 pF of pad, each loaded by an xor_pd input and 4 fF. Delays run from input to output at vdda/2, edges from 10 to 90%. Both clocks gave the same delays and edges within 0.1 ps.

| run | rising, falling threshold (of vdda) | duty in, out at 45% (%) | duty in, out at 55% (%) | delay rise, fall (ps) | edge rise, fall (ps) |
|---|---|---|---|---|---|
| tt | 0.579, 0.431 | 45.00, 45.07 | 55.00, 55.08 | 133.5, 148.3 | 54.4, 42.4 |
| slow and cold | 0.587, 0.376 | 45.00, 45.16 | 55.00, 55.20 | 155.6, 192.0 | 65.1, 45.7 |
| fast and hot, 1.71 V | 0.597, 0.496 | 45.00, 44.99 | 55.00, 54.99 | 135.9, 134.2 | 56.2, 45.2 |
| ff, res and cap high | 0.569, 0.412 | 45.00, 45.08 | 55.00, 55.10 | 111.1, 128.8 | 46.5, 33.9 |
| ss, res and cap low | 0.585, 0.471 | 45.00, 45.02 | 55.00, 55.03 | 164.5, 169.9 | 67.1, 58.6 |

The hysteresis narrows to 0.10 of vdda (172 mV) at ff, 125 C, 1.71 V, from 0.15 at tt. The receiver has no row on its thresholds.

### xor_pd (scratch deck)

Five detectors, each loaded by an lpf, had a 50 MHz, 50% reference and a 50% feedback delayed by 30 to 150 degrees, both with 100 ps edges behind 200 ohm. The average of the detector output was taken over five cycles after 100 ns. Gain is the slope from 60 to 120 degrees. Two more detectors had a 45% reference at 90 degrees and hold high.

| run | average at 30, 60, 90, 120, 150 degrees (of vdda) | gain (V/rad) | gain over vdda/pi | 90 degrees, 45% reference | hold high | output high, low (V) |
|---|---|---|---|---|---|---|
| tt | 0.166, 0.333, 0.500, 0.667, 0.834 | 0.574 | 1.002 | 0.550 | 0.501 | 1.830, -0.000 |
| slow and cold | 0.167, 0.334, 0.501, 0.668, 0.836 | 0.546 | 1.003 | 0.551 | 0.500 | 1.735, -0.004 |
| fast and hot, 1.71 V | 0.167, 0.334, 0.501, 0.668, 0.834 | 0.545 | 1.002 | 0.552 | 0.502 | 1.739, 0.005 |
| ff, res and cap high | 0.166, 0.333, 0.500, 0.667, 0.834 | 0.602 | 1.001 | 0.550 | 0.500 | 1.926, -0.008 |
| ss, res and cap low | 0.166, 0.334, 0.501, 0.668, 0.835 | 0.546 | 1.004 | 0.552 | 0.503 | 1.730, 0.014 |

The levels above vdda and below ground are overshoot at the edges.

### lpf (scratch deck)

R1 and R2 came from the operating point with 1 V across the filter, C1 and C2 from the current at 1 GHz with the other port grounded, and the transfer from an AC run through 450 ohm. The plan asks for section corners of 10 to 12 MHz and 38 dB at 100 MHz.

| run | R1, R2 (kohm) | C1, C2 (pF) | corners (MHz) | -3 dB (MHz) | at 50 MHz (dB) | at 100 MHz (dB) |
|---|---|---|---|---|---|---|
| tt | 20.07, 60.21 | 0.723, 0.243 | 10.97, 10.88 | 5.57 | -27.3 | -38.8 |
| slow and cold | 21.86, 65.58 | 0.814, 0.276 | 8.94, 8.80 | 4.52 | -30.7 | -42.4 |
| fast and hot, 1.71 V | 18.44, 55.32 | 0.637, 0.212 | 13.55, 13.55 | 6.91 | -23.9 | -35.2 |
| ff, res and cap high | 22.57, 67.70 | 0.814, 0.276 | 8.66, 8.53 | 4.39 | -31.2 | -42.9 |
| ss, res and cap low | 17.86, 53.59 | 0.637, 0.212 | 13.99, 13.98 | 7.13 | -23.4 | -34.7 |

R2 stays at three times R1 everywhere. The section corners leave the plan's 10 to 12 MHz at every crossing and at the res and cap corners of ss and ff, and the attenuation at 100 MHz falls to 34.7 dB where res and cap are low. No row bears on the filter directly. The loop's spur and bandwidth rows carry the effect, and the ripple that vwin's bench sees grows from 27 mV at tt to 49 mV at ff.

### div16 (scratch deck)

ck came from a pulse source with 60 ps edges behind 200 ohm, div was loaded by an xor_pd feedback input and 4 fF, and div4 by 6 fF. After 72 ck cycles the deck counted rising edges of ck, div4 and div in a window of 64 ck cycles.

| run | ck edges | div4 edges | div edges | input frequencies |
|---|---|---|---|---|
| every run (tt and the four crossings) | 64 | 16 | 4 | 100 MHz, 500 MHz, 1.1 GHz, 1.5 GHz, 2.0 GHz |

The fastest ring in the README's table is 1.86 GHz (ff), so div and div4 divide correctly over the ring's whole range at every crossing.

## Ring, model and loop at the crossings

`make crossings` runs the ring, model and loop benches at six points that CI does not run. They sit in signoff/crossings/crossings.toml, which includes signoff/elkdroopclock.toml whole and adds two corners with the passives skewed against the devices. It lies outside signoff/*.toml, so `make signoff` never runs it. The ring is the extracted one, as in CI, and the other cells are their schematics.

| point | corner | temperature | vdda | vcore | res and cap |
|---|---|---|---|---|---|
| rails_apart_core_high | tt | 27 C | 1.71 V | 1.89 V | typical |
| rails_apart_core_low | tt | 27 C | 1.89 V | 1.71 V | typical |
| ff_rc_high_27c | ff_rc_high (ff) | 27 C | 1.71 V | 1.71 V | high |
| ff_rc_high_125c | ff_rc_high (ff) | 125 C | 1.71 V | 1.71 V | high |
| ss_rc_low_27c | ss_rc_low (ss) | 27 C | 1.71 V | 1.71 V | low |
| ss_rc_low_125c | ss_rc_low (ss) | 125 C | 1.71 V | 1.71 V | low |

Every run is one `signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER --at temp=T --at vdd=V --at vcore=V`. All three settings must be given. `--at` replaces only the keys that it names in each row's own at table, so with vdd and vcore alone the ring and model benches also run at -40 C and at 125 C for the rows of the ss and ff crossings, and with temp alone they add a point at 1.71 V.

The 18 runs go four at a time (`make -k -j4`), and each model run starts up to four ngspice processes of its own. A run that fails is recorded with its exit status, and the others go on. Each run leaves its log in build/crossings/POINT/BENCH.log, with its CPU and wall time, and its run folder beside it. doc/tables/make_crossings.py then writes build/crossings/results.md, which holds one line a point with the ring, model and loop figures that the rows judge, every run with its time or its reason for failing, and every row that signoff judged. A figure that a run did not give reads "missing".

Each miss, and each failed run, is written to signoff/pending under a key of the project's own (crossings/POINT/ROW or crossings/POINT/BENCH), in place of the rows of the same runs from an earlier pass. A row that names other corners or conditions is judged at every crossing, because --corner and --at apply to every row. Its misses are listed in results.md apart from the others and are not written to signoff/pending (osc_high_ss_cold, for example, asks 986 MHz at ss, -40 C alone).

A part of the set runs with `make crossings CROSSING_POINTS="rails_apart_core_high ff_rc_high_125c" CROSSING_BENCHES=ring`.


## Results

The set was run once on the tree of commit 1c67c19, with the ring extracted and the other cells schematic, in runs of `make crossings` (the loop runs at ff_rc_high_125c and ss_rc_low_27c ran a second time because the first pass read benches/loop.sh while it was being edited, and stopped with a shell error). ss_cold and ff_hot are CI's own crossings, where only the loop bench runs here, so their ring and model figures read "missing" and come from CI. doc/tables/make_crossings.py wrote the tables below.

| point | conditions | f_low_mhz | f_high_mhz | overlap_min_mhz | bw_min_mhz | bw_max_mhz | pm_min_deg | rj_ps | lock_misses | droop_slips | skew_misses | rail_drift_lock_drops | rail_drift_slips | held_start_misses | locked | step_error_pct | spur_50_dbc | power_mw |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rails_apart_core_high | tt, 27 C, vdda 1.71 V, vcore 1.89 V, res and cap typical | 518.51 | 1390 | 23.775 | 1.5175 | 2.9587 | 60.49 | 2.1932 | 0 | 1 missed | 0 | 0 | 0 | 0 | 1 | 3.3207 | -53.474 | 7.3891 |
| rails_apart_core_low | tt, 27 C, vdda 1.89 V, vcore 1.71 V, res and cap typical | 427.68 | 1169.5 | 23.822 | 1.8144 | 3.2382 | 58.589 | 2.0362 | 0 | 1 missed | 0 | 0 | 0 | 0 | 1 | 6.6174 | -49.535 | 5.323 |
| ff_rc_high_27c | ff_rc_high, 27 C, vdda 1.71 V, vcore 1.71 V, res and cap high | 433.7 | 1267.5 | 21.95 | 1.6457 | 2.8105 | 56.011 | 2.2845 | 0 | 1 missed | 0 | 0 | 0 | 0 | 1 | 3.9139 | -58.898 | 5.7401 |
| ff_rc_high_125c | ff_rc_high, 125 C, vdda 1.71 V, vcore 1.71 V, res and cap high | 411.88 | 1175.8 | 20.419 | 1.5151 | 2.7349 | 55.403 | 2.604 | 0 | 1 missed | 0 | 0 | 0 | 0 | 1 | 5.9449 | -58.433 | 5.6337 |
| ss_rc_low_27c | ss_rc_low, 27 C, vdda 1.71 V, vcore 1.71 V, res and cap low | 426.52 | 1078.7 | 22.096 | 1.5078 | 2.8841 | 66.205 | 2.1085 | 0 | 2 missed | 0 | 0 | 0 | 0 | 1 | 5.9259 | -47.916 | 4.754 |
| ss_rc_low_125c | ss_rc_low, 125 C, vdda 1.71 V, vcore 1.71 V, res and cap low | 409.56 | 1013.6 | 20.725 | 1.342 | 2.7677 | 66.139 | 2.6573 | 0 | 1 missed | 0 | 0 | 0 | 0 | 1 | 16.886 | -50.143 | 4.6807 |
| ss_cold | ss, -40 C, vdda 1.71 V, vcore 1.71 V, res and cap high | missing | missing | missing | missing | missing | missing | missing | missing | missing | missing | missing | missing | missing | 1 | 5.9364 | -55.271 | 4.8058 |
| ff_hot | ff, 125 C, vdda 1.71 V, vcore 1.71 V, res and cap low | missing | missing | missing | missing | missing | missing | missing | missing | missing | missing | missing | missing | missing | 1 | 11.85 | -50.316 | 5.6532 |

Every row met at every point but the stretch row droop_no_slip, which slips once or twice at the held window's low edge, as at the corners (signoff/pending, stretch_droop_no_slip and one crossings row a point). model_agreement is 16.9% at ss with passives low, 125 C, the point nearest its 20% limit, and 11.9% at ff, 125 C, 1.71 V, where the review read 24.6% on the one-vcore model.

| point | bench | result | CPU (min) | wall (min) |
|---|---|---|---|---|
| rails_apart_core_high | ring | every row met | 3.8 | 3.8 |
| rails_apart_core_high | model | 1 rows missed | 15.6 | 14.5 |
| rails_apart_core_high | loop | every row met | 11.6 | 22.2 |
| rails_apart_core_low | ring | every row met | 3.8 | 3.8 |
| rails_apart_core_low | model | 1 rows missed | 15.4 | 14.7 |
| rails_apart_core_low | loop | every row met | 9.7 | 10.8 |
| ff_rc_high_27c | ring | every row met | 3.6 | 3.5 |
| ff_rc_high_27c | model | 1 rows missed | 12.4 | 5.4 |
| ff_rc_high_27c | loop | every row met | 10.2 | 10.2 |
| ff_rc_high_125c | ring | every row met | 4.0 | 4.0 |
| ff_rc_high_125c | model | 1 rows missed | 10.5 | 3.7 |
| ff_rc_high_125c | loop | every row met | 9.0 | 9.0 |
| ss_rc_low_27c | ring | every row met | 3.7 | 3.7 |
| ss_rc_low_27c | model | 1 rows missed | 13.8 | 4.6 |
| ss_rc_low_27c | loop | every row met | 8.8 | 8.7 |
| ss_rc_low_125c | ring | every row met | 3.6 | 3.6 |
| ss_rc_low_125c | model | 1 rows missed | 11.0 | 3.7 |
| ss_rc_low_125c | loop | every row met | 9.7 | 9.7 |
| ss_cold | loop | every row met | 10.0 | 10.0 |
| ff_hot | loop | every row met | 8.8 | 8.8 |

The 20 runs took 179.0 CPU-minutes.

## Low-edge loop bench at the corners and crossings

CI judges model_agreement_low_edge at tt alone. `make loop-edge-points` runs the same bench (loop_edge) at ss, ff and CI's two crossings, with the settings of the crossings target, and doc/tables/make_loop_edge.py writes build/loop_edge/results.md with the band, the reference and the figures of each run. The bench picks the band of least gain at its target, a sixteenth of the held window above lo's assert level, and sets the reference so that the loop locks there (doc/notes/loop-low-edge.md).

### Results

The runs were made on the work tree of 2026-12-24 after commit 2fc55ee, with the ring, vwin, lpf, bias, xor_pd and ref_rx extracted and div16, outdiv and outbuf schematic. The target ran two at a time (EDGE_JOBS=2), beside other simulations on the machine. The tt row is `signoff sim signoff/elkdroopclock.toml loop_edge --corner tt` on the same tree. The gain is the slope across lo's assert level, the target and as far above it, in the chosen band.

| point | conditions | band (candidates) | gain at the target (MHz/V) | target (V) | reference (MHz) | locked at (V), model (V) | step_error_pct (20 max) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 27 C, 1.8 V | 31 (15) | 37.4 | 0.4551 | 45.339 | 0.4654, 0.4551 | 2.91 | 25.0 |
| ss | ss, 125 C, 1.71 V | 13 (11) | 34.5 | 0.4280 | 44.126 | 0.4442, 0.4280 | 4.07 | 24.3 |
| ff | ff, -40 C, 1.89 V | 63 (23) | 34.0 | 0.4843 | 44.465 | 0.4970, 0.4843 | 3.21 | 28.1 |
| ss_cold | ss, -40 C, 1.71 V | 15 (11) | 45.1 | 0.4247 | 46.374 | 0.4326, 0.4247 | 4.59 | 26.0 |
| ff_hot | ff, 125 C, 1.71 V | 35 (17) | 35.0 | 0.4385 | 44.450 | 0.4490, 0.4385 | 2.87 | 25.1 |

Every run locked, and the reference lay inside 44 to 56 MHz at every point. Every row met. At ff the band of least gain is 63, the slowest band of the ring, and the ff row comes from a second run of that point alone, made with `make build/loop_edge/ff/loop_edge.log` after the target had finished, because the first pass failed as described below.

The first pass at ff stopped at the bench's 30-minute limit in its loop deck, with 15.6 CPU-minutes used in 30.2 minutes of wall time while the machine was loaded, and gave no figure. Every run here needed 24 to 28 CPU-minutes on the loaded machine, and the run at tt before the hold phase was added took 18.8. At tt the two band searches took about 2 minutes of wall time each, because the search deck simulates outdiv and outbuf as well, the candidates' sweep under 2 minutes and the loop deck about 14. The second run at ff took 28.1 minutes of its 30, so the bench's limit leaves little room on a loaded machine.

## Drawn outdiv's select bench at the crossings

benches/outdiv_select.sp (row select_runts, at most 0 runts) was run once at each crossing on the extraction of outdiv's drawing 5j (design note *outdiv: drawn wiring stops the select path*) with the extracted outbuf as load, by `signoff sim signoff/outdiv.toml outdiv --corner ss --at temp=-40 --at vdd=1.71 --at vcore=1.71 -j 1` and `signoff sim signoff/outdiv.toml outdiv --corner ff --at temp=125 --at vdd=1.71 --at vcore=1.71 -j 1`.

| crossing | runt_pulses | startup_runts | phases | min_high_ps | min_low_ps | max_phase_ps |
|---|---|---|---|---|---|---|
| slow and cold | no figure | | | | | |
| fast and hot, 1.71 V | 1 | 1 | 746 | 566.1 | 521.2 | 2337.8 |

At slow and cold the bench stopped with "out stopped before the end of the window": out stopped switching during the select changes, and the run gives no figure. At the ss corner the same drawing gives 26 runts from enables that turn on too late. At fast and hot the select changes gave no runt, and the one runt is a high of 304.7 ps in the start-up case whose en falls 0.75 of a period after a rise of ck, where en's clear reaches enable1 while ck is low and races the next rise, as at the ff corner.

A deck of clock_path as the macro places it located the stop at slow and cold: bias, the extracted ring in band 5, the extracted outdiv and outbuf into 100 fF, div16 on ck, and vctrl held through the extracted lpf. en rose at 10 ns with s1 s0 = 11, and the select then went to 00, 01, 10 and back to 00, from logic levels through 1 kohm with 0.2 ns edges. With the ring at 897 MHz neither the change from 11 to 00 (the change that the logic makes at the first lock) nor the change from 10 to 00 was taken: clk_out showed no edge from 30 to 60 ns after the change (27 ck periods), where the count starts the new division 10 to 14 ck periods after it. At 890 and 894 MHz the change from 10 to 00 was not taken. At 881 MHz every change was taken, and the changes to 01 and 10 were taken at every frequency. With outdiv's schematic in the same deck at 897 MHz every change was taken, so the drawing alone is at fault. The deck is not in the repository; this note records its figures and it was not run again. Which node of the drawing holds the change back was not traced.

## Loop bench on equal phase steps

model_agreement read 30.35% at tt with vdda 1.89 V and vcore 1.71 V in `make crossings` on the drawn blocks, because the preset phase error was whatever the divider's phase was at the reference's first rise (63 mV of peak deviation there). The loop bench now places that rise for a step of 45 degrees and starts the model from the filter state fitted to the transistors' vctrl before release (design note *Loop: model agreement on equal phase steps*). The loop bench alone was then run at every loop point of the crossings target and at the corners, each by `signoff sim` with the target's settings, on a copy of commit 862bd22 with the new loop bench and model, outdiv and outbuf as before their redesign. The ring and model benches of the target were not run again.

| point | band | peak deviation (mV) | step_error_pct (20 max) | spur 50 / 100 MHz (dBc) | power (mW) |
|---|---|---|---|---|---|
| tt | 23 | 228.9 | 3.45 | -47.30 / -51.98 | 6.486 |
| ss | 6 | 232.4 | 4.35 | -57.79 / -57.99 | 4.833 |
| ff | 49 | 267.9 | 4.21 | -49.86 / -53.92 | 8.802 |
| rails_apart_core_high | 29 | 203.9 | 4.44 | -54.18 / -59.44 | 7.574 |
| rails_apart_core_low | 17 | 220.1 | 3.54 | -51.73 / -54.72 | 5.515 |
| ff_rc_high_27c | 19 | 340.9 | 3.17 | -56.49 / -58.75 | 5.912 |
| ff_rc_high_125c | 16 | 340.8 | 4.13 | -59.00 / -57.41 | 5.806 |
| ss_rc_low_27c | 15 | 181.0 | 4.48 | -47.55 / -49.35 | 4.922 |
| ss_rc_low_125c | 11 | 364.7 | 1.77 | -49.54 / -51.58 | 4.849 |
| ss_cold | 10 | 281.8 | 2.99 | -51.38 / -50.91 | 4.974 |
| ff_hot | 25 | 233.2 | 2.05 | -50.33 / -53.61 | 5.826 |

Every run locked and met every row of the loop bench. loop_edge, which keeps a step of zero, gave 2.57% at tt, 3.65% at ss, 3.01% at ff, 1.90% at ss_cold and 1.90% at ff_hot on the same tree.
