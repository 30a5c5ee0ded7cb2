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

| block | rail | function |
|---|---|---|
| ref_rx | vdda | Schmitt-input receiver for the reference |
| xor_pd | vdda | static CMOS XOR detector; hold forces its reference input low |
| lpf | | two RC sections of res_high_po and cap_mim_m3_1 |
| vwin | vdda | two comparators on vctrl against 0.25 and 0.75 of vdda (lo, hi), off when en is low |
| bias | vdda | header gate (vbp) from a diode-connected PMOS and a res_high_po resistor, so the header keeps 0.5 V or more of overdrive |
| ring | vcore | three inverters (lvt and regular pull-ups, lvt pull-downs) under a PMOS header, 6-bit MIM bank, fine slices with staggered step and clip legs on vctrl, tap buffer |
| div16 | vdda | four TSPC toggle stages; div4 is the second stage, buffered |
| outdiv | vdda | divide by 1, 2 or 4, selects synchronised to ck; code 11 holds the output low |
| outbuf | vcore | inverter chain into the cluster's 100 fF |
| elkdroopclock_ctrl | logic | start-up sequencer, band search by counting div4 over 48-cycle windows, lock detector with hysteresis, band steps in TRACK, watchdog, registers (rtl/README.md) |

The loop model (model/) wraps the Verilated logic in an event-driven model of the analog blocks, whose figures the model bench measures at each corner. The ring is drawn by layout/ring.py and judged alone by `signoff/ring.toml` (DRC, LVS and its range on Magic's extracted netlist); every bench of `signoff/elkdroopclock.toml` simulates it extracted, and the other blocks as schematic. The logic's run through the flow is not built yet; `signoff/pending` lists it with every row that waits on it. doc/datasheet.rst describes the design, and doc/design_review.rst the reviews with the test that covers each finding.

## Results

Every figure below comes from one whole signoff run on a clean clone of commit 32f5798, run as CI runs it (`.ci/run`): `signoff run signoff/elkdroopclock.toml` (SIGNOFF OPEN) and `signoff run signoff/ring.toml` (SIGNOFF PASS), in 45.5 minutes on 8 cores and 245.5 CPU-minutes of busy machine time, over the 200 CPU-minutes that CI is held to (signoff/pending, `ci_cpu_budget`). The ring is the extracted layout in every bench, and the other blocks are schematic. The model rows come from the loop model on each corner's block figures, measured by the model bench in the same run, and random jitter is an estimate (doc/notes/noise-estimate.md). The model bench's band curves are read before the ring's bias settles at each point, which can put its Kvco at a lock point off by up to about a third (doc/notes/model-band-settling.md, signoff/pending). The datasheet's margins table sets each row beside its schematic figure.

| row | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| lowest frequency in the window (MHz) | 704 max | 480.2 | 343.5 | 677.0 | ring, extracted |
| highest frequency in the window (MHz) | 896 min | 1301.6 | 969.9 | 1746.8 | ring, extracted |
| highest frequency, ring alone with its loads (MHz) | 896 min | 1303.5 | 971.3 | 1748.3 | ring configuration, Magic's extracted netlist, a later run (below) |
| least overlap of adjacent bands (MHz) | 15 min | 18.8 | 9.8 (missed) | 30.6 | ring, extracted |
| period stretch, 90 mV droop in 2 ns (%) | 3 min | 10.22 | 9.95 | 9.60 | droop, extracted |
| duty at divide-by-1, 16 mismatch samples (%) | 45 to 55 | 48.6 to 51.0 | 49.0 to 52.3 | 48.5 to 50.6 | duty, extracted |
| lock on transistors | 1 | 1 | 1 | 1 | loop, extracted |
| spur at 50 MHz offset (dBc) | -32 max | -49.5 | -60.0 | -50.0 | loop, extracted |
| spur at 100 MHz offset (dBc) | -32 max | -49.4 | -61.0 | -52.4 | loop, extracted |
| power at 800 MHz, divide-by-1, 100 fF (mW) | 20 max, tt | 6.27 | | | loop, extracted |
| model against transistors after a phase step (%) | 20 max | 5.61 | 10.6 | 8.80 | loop, extracted and model |
| lock time, presets 0 to 63, 44 to 56 MHz (us) | 15 max | 10.23 | 10.07 | 10.29 | model |
| lock misses over 441 cases | 0 max | 0 | 0 | 0 | model |
| closed-loop bandwidth, least (MHz) | 1 min | 2.02 | 1.22 | 1.30 | model |
| closed-loop bandwidth, greatest (MHz) | 4 max | 3.37 | 2.90 | 3.06 | model |
| phase margin, least (deg) | 45 min | 52.5 | 50.2 | 61.4 | model |
| random jitter, 10 kHz to 25 MHz (ps rms) | 12 max | 1.82 | 2.41 | 1.55 | model, estimate |
| slips through a 90 mV, 100 ns droop (stretch row) | 0 max | 0 | 1 (missed) | 0 | model |
| logic bench failures | 0 max | 0 | | | logic, model |
| calibration failure flagged | 1 min | 1 | | | logic, model |
| unknown outputs after reset | 0 max | 0 | | | logic, Icarus |

The ring configuration's osc_high row comes from `signoff run signoff/ring.toml` on commit 721c86d, after its deck took clock_path from spice/elkdroopclock.spice with 100 fF on clk_out; no other file that a bench reads changed after 32f5798. The ring configuration also passed DRC (KLayout deck and Magic, no violation) and LVS (89 devices and 11 ports) on the drawn ring, 92.3 by 88.8 um (8196 um2).

The project's own rows, in the same run:

| row | limit | tt | ss | ff | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V | bench, source |
|---|---|---|---|---|---|---|---|
| lowest frequency in the window (MHz) | 704 max | | | | 361.6 | 516.0 | ring, extracted |
| highest frequency in the window (MHz) | 986 min at ss, 896 at ff | | | | 1075.3 | 1272.6 | ring, extracted |
| least overlap of adjacent bands (MHz) | 15 min | | | | 15.5 | 15.1 | ring, extracted |
| period stretch, 90 mV droop (%) | 3 to 15 | 10.22 | 9.95 | 9.60 | 14.97 | 9.30 | droop, extracted |
| lock drops while vcore ramps 1.71 to 1.89 V and back | 0 max | 0 | 0 | 0 | | | model |
| slips in the same ramp | 0 max | 0 | 0 | 0 | | | model |
| band steps in the same ramp (printed) | | 19 | 14 | 29 | | | model |
| band searches started by a droop | 0 max | 0 | 0 | 0 | | | model |
| outdiv shortest output phase (ps) | 500 min | 546.4 | 544.4 | 551.9 | | | outdiv, schematic |
| outdiv shortest period, skewed 01 and 10 swaps (ps) | 2000 min | 2225.6 | 2223.8 | 2227.8 | | | outdiv, schematic |
| vwin lo threshold, rising and falling (of vdda) | | 0.262, 0.239 | 0.263, 0.238 | 0.261, 0.240 | | | vwin, schematic |
| vwin hi threshold, rising and falling (of vdda) | | 0.761, 0.739 | 0.762, 0.739 | 0.761, 0.739 | | | vwin, schematic |
| vwin power (uW) | tt | 45.0 | | | | | vwin, schematic |

The faults ring_on_vdda, search_sign and wide_fine_slices were each caught by their rows in the same run, and bank_via by the ring configuration's LVS. The ring bench's own figures (steps, guarded fine range, Kvco) are in the datasheet's margins table, and three of them miss the plan's budgets; those misses stand in `signoff/pending` with their figures.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). It runs every bench of `signoff/elkdroopclock.toml` at the typical, slow and fast corners and holds each figure to the specification's locked limits, and `signoff/ring.toml` checks the drawn ring (DRC in KLayout and Magic, LVS, and its row osc_high on the extracted netlist). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints in full.

Other tools: ngspice 45 with the SKY130 PDK under `$PDK_ROOT`, g++ (C++17), make, Python 3.11 with the klayout module as `$PYTHON_EXE` (the ring's layout), Magic and netgen (which signoff runs for DRC, LVS and extraction), Verilator and Icarus Verilog (the logic and the model), and Yosys with read_slang (`make rtl-lint`). gnuplot is needed only for `make plots`.

## Commands

| command | what it runs |
|---|---|
| `make check` | the measurement code's and the model's tests, the RTL lint, then `signoff run` on every configuration in signoff/, then the pending list |
| `make loop` | the closed loop on transistors at the typical corner, printing its figures (locked, spurs, power, model agreement) |
| `make gds` | the ring's GDS in build/gds from layout/ring.py (`make layout-png` also redraws doc/plots/ring_layout.png) |
| `make extracted` | Magic's extraction of the ring through `signoff extract`, with its fingers merged but the inverters', for the main configuration |
| `make margins MARGINS_RUN="..."` | the datasheet's margins table (doc/margins.rst) from a whole signoff run |
| `make logic` | the logic bench: the Icarus lock and reset tests and the logic's cases on the model |
| `make model-params` | the model bench at tt, ss and ff, whose block figures become tests/cases/model/params_*.txt for the logic bench |
| `make plots` | the tuning curves and the lock transient in doc/plots from fresh typical-corner runs (`FROM=build/signoff/elkdroopclock` takes a whole signoff run's) |
