# elkdroopclock

elkdroopclock is a x16 clock multiplier for one core cluster of a many-core accelerator, on SKY130. A 50 MHz reference (44 to 56 MHz) sets a three-stage ring to 704 to 896 MHz, and an output divider of 1, 2 or 4 gives the cluster's clock (176 to 896 MHz). The loop is type I. The ring and the output buffer run on the cores' own rail (vcore), so the clock stretches within a few cycles when that rail droops, before the loop can react. Every other block runs on the quiet analog rail (vdda). Control logic in SystemVerilog starts the loop, picks the ring's band by counting, and steps the band while locked when a slow change of vcore pushes the control voltage towards the edge of its window.

```
            vdda                                     vcore
  ref_in ─> ref_rx ─> xor_pd ─> lpf ──vctrl──> ring ─────ck────> outdiv ─> outbuf ─> clk_out (100 fF)
                        ^  hold     │        b0..b5 ^  ^ vbp       ^ s0 s1
                        │           └─> vwin ─> lo, hi  └─ bias <── en
                        └──── div_clk, div4 <── div16 <──── ck
                                    elkdroopclock_ctrl (band, hold, odiv, en, status)
```

The loop model (model/) wraps the Verilated logic in an event-driven model of the analog blocks, whose figures the model bench measures at each corner. Every block is drawn, each by its own klayout.db script (layout/BLOCK.py) and judged alone by its own configuration (`signoff/BLOCK.toml`), and layout/elkdroopclock.py places the nine as one macro with its LEF, judged by `signoff/elkdroopclock_macro.toml` (DRC, LVS, the LEF and the loop locked on the extracted macro at tt). Every bench of `signoff/elkdroopclock.toml` simulates the blocks extracted, with the macro's wiring between them (benches/top_wires.spice), except outdiv, whose drawing still misses its own row and which those benches simulate as schematic. doc/datasheet.rst is the reference manual, and doc/design_review.rst keeps the reviews with the test that covers each finding.

## Results

The five blocks on vdda were drawn after the run that the main table below comes from. In the clean-clone CI run of commit f71ff87 their configurations ended SIGNOFF PASS with these figures on the extracted blocks, and signoff/ring.toml passed again.

| block row | limit | tt | ss | ff | ss, -40 C, 1.71 V |
|---|---|---|---|---|---|
| ref_rx input hysteresis (mV) | 100 min | 279.9 | 207.3 | 314.2 | |
| xor_pd held control voltage from vdda/2 (mV) | 10 max | 2.00 | 5.89 | 0.05 | |
| lpf attenuation at 100 MHz (dB) | 30 min | 43.8 | 48.7 | 39.1 | |
| bias header overdrive (V) | 0.5 min | 0.766 | 0.826 | 0.757 | 0.561 |
| vwin extra toggles with 4% of vdda of ripple | 0 max | 0 | 0 | 0 | |

With the five blocks extracted, that run's model rows moved little against the run of commit 1fc0cd7: least bandwidth 1.75, 1.48 and 1.66 MHz at tt, ss and ff (1.29 MHz at ff, 125 C), phase margin 58.6, 54.0 and 64.6 degrees (53.8 at ss, -40 C), random jitter 2.12, 2.46 and 1.97 ps, lock time 9.71 us or less and no lock miss. The droop, duty and ring rows moved by 0.9% or less, and vwin's rows held with its input capacitance at 12.9 and 14.7 fF and its kick at 0.53 and 1.22 mV at ss and ff. model_agreement_low_edge read 3.60% at tt in band 31. That run failed on time-outs (doc/notes/ci-time.md). The main configuration has since listed its long benches first and doubled its time-outs, and in the clean-clone CI run of commit 4902217 it ended SIGNOFF PASS on the drawn blocks: locked at every corner, spurs at 50 MHz -52.2, -56.5 and -49.0 dBc and at 100 MHz -51.8, -57.3 and -50.8 dBc (worst of four windows, spread 0.23 to 0.69 dB), power 6.32 mW at tt, model agreement 4.29, 8.62 and 7.33% at tt, ss and ff. That run still failed, because the vwin configuration's bench did not finish within its 3 minutes beside the main configuration (the block configurations now run before the main one instead of beside it), and it took 83.7 minutes and 554.5 CPU-minutes. With each configuration given a share of the cores, the clean-clone CI run of commit f322fd9 passed, every configuration SIGNOFF PASS, in 83.2 minutes and 401.0 CPU-minutes, so CI's time and CPU budgets stand in `signoff/pending` as missed (doc/notes/ci-time.md).

Every figure below comes from the clean-clone CI run of commit 1fc0cd7, run as CI runs it (`.ci/run`): `signoff run signoff/elkdroopclock.toml` and `signoff run signoff/ring.toml`, both SIGNOFF PASS, in 24.3 minutes on 8 cores and 150.4 CPU-minutes (user 148.5 and system 1.8 minutes by `/usr/bin/time` of `.ci/run` and its children, and 150 busy CPU-minutes of the whole machine from /proc/stat). That is inside the plan's 30 minutes and 200 CPU-minutes. The ring is the extracted layout in every bench, and the other blocks are schematic. The model rows come from the loop model on each corner's block figures, measured by the model bench in the same run, and random jitter is an estimate (design note *Random-jitter estimate*). The model bench reads each band's curve at vcore 1.71 and 1.89 V. Bandwidth and phase margin are judged over the whole held window, from vwin's lo assert level to hi's, at every vcore from 1.71 to 1.89 V, in every band that serves 704 to 896 MHz there, and random jitter at every 800 MHz point inside that window (design note *Model: one gain for every vcore*). Rows that are measured once (power, the logic's rows, the low-edge model agreement and the flow, which times its own slow and fast corners) give their figure under tt. An empty cell was not run. The datasheet's tables under Measured figures give every row of the same run with its margin, and `signoff/pending` every figure that is still open.

| row | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| lowest frequency in the window (MHz) | 704 max | 473.8 | 334.4 | 676.1 | ring, extracted |
| highest frequency in the window (MHz) | 896 min | 1282.8 | 951.3 | 1729.4 | ring, extracted |
| highest frequency, ring alone with its loads (MHz) | 896 min | 1285.4 | 953.3 | 1732.3 | ring configuration, Magic's extracted netlist |
| least overlap of adjacent bands (MHz) | 15 min | 24.1 | 16.7 | 34.7 | ring, extracted |
| period stretch, 90 mV droop in 2 ns (%) | 3 min | 10.06 | 10.05 | 9.36 | droop, extracted |
| duty at divide-by-1, 16 mismatch samples, least (%) | 45 min | 48.7 | 48.7 | 48.6 | duty, extracted |
| duty at divide-by-1, 16 mismatch samples, greatest (%) | 55 max | 50.7 | 51.5 | 50.4 | duty, extracted |
| lock on transistors | 1 | 1 | 1 | 1 | loop, extracted |
| spur at 50 MHz offset (dBc) | -32 max | -53.6 | -56.6 | -49.1 | loop, extracted |
| spur at 100 MHz offset (dBc) | -32 max | -50.5 | -57.1 | -48.4 | loop, extracted |
| power at 800 MHz, divide-by-1, 100 fF (mW) | 20 max, tt | 6.30 |  |  | loop, extracted |
| model against transistors after a phase step (%) | 20 max | 2.69 | 8.16 | 6.49 | loop, extracted and model |
| model against transistors, band 32 near the held window's low edge (%) | 20 max, tt | 2.52 |  |  | loop_edge, loop without the output path, extracted and model |
| lock time, presets 0 to 63, 44 to 56 MHz (us) | 15 max | 9.72 | 10.32 | 9.71 | model |
| lock misses over 441 cases | 0 max | 0 | 0 | 0 | model |
| closed-loop bandwidth over the held window, least (MHz) | 1 min | 1.72 | 1.40 | 1.64 | model |
| closed-loop bandwidth over the held window, greatest (MHz) | 4 max | 3.10 | 2.85 | 3.01 | model |
| phase margin over the held window, least (deg) | 45 min | 59.5 | 55.0 | 65.5 | model |
| random jitter, 10 kHz to 25 MHz, worst over the held window (ps rms) | 12 max | 2.11 | 2.35 | 1.94 | model, estimate |
| random jitter at tt (ps rms, stretch row) | 9 max, tt | 2.11 |  |  | model, estimate |
| slips through a 90 mV, 100 ns droop (stretch row) | 0 max | 1 | 2 | 1 | model |
| edge starts not reached | 0 max | 0 | 0 | 0 | model |
| skew cases that lose lock with the routed sample skew | 0 max | 0 | 0 | 0 | model, flow's clock tree |
| logic bench failures | 0 max | 0 |  |  | logic, model |
| calibration failure flagged | 1 min | 1 |  |  | logic, model |
| band searches started by a droop | 0 max | 0 | 0 | 0 | model |
| slips in the rail drift | 0 max | 0 | 0 | 0 | model |
| unknown outputs after reset | 0 max | 0 |  |  | logic, Icarus |
| route violations of the logic | 0 max | 0 |  |  | flow, routed logic |
| antenna violations of the logic | 0 max | 0 |  |  | flow, routed logic |
| setup slack at the slow corner (ns) | 0 min | 0.343 |  |  | flow, routed logic |
| hold slack at the slow corner (ns) | 0 min | 0.132 |  |  | flow, routed logic |
| setup slack at the fast corner (ns) | 0 min | 0.812 |  |  | flow, routed logic |
| hold slack at the fast corner (ns) | 0 min | 0.063 |  |  | flow, routed logic |
| derate in the timing (%) | 5 min | 5.0 |  |  | flow, routed logic |
| logic power (mW) | 20 max, tt | 1.57 |  |  | flow, routed logic, estimate |
| total power, analog blocks and logic (mW) | 20 max, tt | 7.87 | | | goal of the loop's and the flow's power |

| crossing row | limit | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V | bench, source |
|---|---|---|---|---|
| lowest frequency in the window (MHz) | 704 max | 359.6 | 503.6 | ring, extracted |
| highest frequency in the window (MHz) | 986 / 896 min | 1063.9 | 1251.8 | ring, extracted |
| least overlap of adjacent bands (MHz) | 15 min | 18.9 | 24.9 | ring, extracted |
| period stretch, 90 mV droop (%) | 3 to 15 | 14.45 | 9.29 | droop, extracted |
| closed-loop bandwidth, least (MHz) | 1 min | 1.90 | 1.21 | model |
| closed-loop bandwidth, greatest (MHz) | 4 max | 3.05 | 2.63 | model |
| phase margin, least (deg) | 45 min | 55.3 | 66.6 | model |

The ring configuration passed DRC (KLayout deck and Magic, no violation) and LVS on the drawn ring, 92.3 by 88.8 um (8196 um2), with native clip legs on the base slice and bits 2 to 5. The faults ring_on_vdda, search_sign and wide_fine_slices were each caught by their rows in the same run, and bank_via by the ring configuration's LVS. The logic's figures come from the stock OpenROAD flow on sky130hd (slow corner ss, 100 C, 1.60 V and fast corner ff, -40 C, 1.95 V, the kit's Liberty), and its power is an estimate at the typical corner with a stated input activity. The points that CI does not run, with the two rails apart and the passives skewed against the devices, are run by `make crossings` and recorded in doc/notes/crossings.md, where every row met except the stretch row droop_no_slip.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). It runs every bench of `signoff/elkdroopclock.toml` at the typical, slow and fast corners and holds each figure to the specification's locked limits, the macro's and each block's configuration check the drawings, and `signoff/ring.toml` checks the drawn ring (DRC in KLayout and Magic, LVS, and its row osc_high on the extracted netlist). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints in full.

Other tools: ngspice 45 with the SKY130 PDK under `$PDK_ROOT`, g++ (C++17), make, Python 3.11 with the klayout module as `$PYTHON_EXE` (the ring's layout), Magic and netgen (which signoff runs for DRC, LVS and extraction), Verilator and Icarus Verilog (the logic and the model), and Yosys with read_slang (`make rtl-lint`). gnuplot is needed only for the plots.

## Commands

| command | what it runs |
|---|---|
| `make loop` | the closed loop on transistors at the typical corner, printing its figures (locked, spurs, power, model agreement) |
| `make check` | the tests, the RTL lint, then `signoff run` on every configuration in signoff/ and the pending list; CI runs it through `.ci/run` |

The datasheet's Verification section lists the other make targets.
