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

The loop model (model/) wraps the Verilated logic in an event-driven model of the analog blocks, whose figures the model bench measures at each corner. The ring is drawn by layout/ring.py and judged alone by `signoff/ring.toml`. Every bench of `signoff/elkdroopclock.toml` simulates the ring extracted and the other blocks as schematic. doc/datasheet.rst is the reference manual, and doc/design_review.rst keeps the reviews with the test that covers each finding.

## Results

Every figure below comes from one whole signoff run on a clean clone of commit d8dd51d, run as CI runs it (`.ci/run`): `signoff run signoff/elkdroopclock.toml` (SIGNOFF OPEN, only band_overlap at ss fails, and it stands in `signoff/pending`) and `signoff run signoff/ring.toml` (SIGNOFF PASS), in 19.0 minutes on 8 cores and 98.9 CPU-minutes (`/usr/bin/time` of `.ci/run` and its children). The clean-clone run of commit 0188741, with the same netlists and model, gave the same figures. The ring is the extracted layout in every bench, and the other blocks are schematic. The model rows come from the loop model on each corner's block figures, measured by the model bench in the same run, and random jitter is an estimate (design note *Random-jitter estimate*). The model bench's band curves are read before the ring's bias settles at each point, which can put its Kvco at a lock point off by up to about a third (design note *Model: band curves measured before the bias settles*). Rows that are measured once (power, the logic's rows and the flow, which times its own slow and fast corners) give their figure under tt. An empty cell was not run. The datasheet's tables under Measured figures give every row of the same run with its margin and its schematic margin, and `signoff/pending` every row that is still open.

| row | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| lowest frequency in the window (MHz) | 704 max | 480.2 | 343.5 | 677.0 | ring, extracted |
| highest frequency in the window (MHz) | 896 min | 1301.6 | 969.9 | 1746.8 | ring, extracted |
| highest frequency, ring alone with its loads (MHz) | 896 min | 1303.5 | 971.3 | 1748.3 | ring configuration, Magic's extracted netlist |
| least overlap of adjacent bands (MHz) | 15 min | 18.8 | 9.8 (missed) | 30.6 | ring, extracted |
| period stretch, 90 mV droop in 2 ns (%) | 3 min | 10.22 | 9.95 | 9.60 | droop, extracted |
| duty at divide-by-1, 16 mismatch samples (%) | 45 to 55 | 48.6 to 51.0 | 49.0 to 52.3 | 48.4 to 50.6 | duty, extracted |
| lock on transistors | 1 | 1 | 1 | 1 | loop, extracted |
| spur at 50 MHz offset (dBc) | -32 max | -49.5 | -60.0 | -50.0 | loop, extracted |
| spur at 100 MHz offset (dBc) | -32 max | -49.4 | -61.0 | -52.4 | loop, extracted |
| power at 800 MHz, divide-by-1, 100 fF (mW) | 20 max, tt | 6.27 | | | loop, extracted |
| model against transistors after a phase step (%) | 20 max | 5.61 | 10.6 | 8.80 | loop, extracted and model |
| lock time, presets 0 to 63, 44 to 56 MHz (us) | 15 max | 10.28 | 10.13 | 10.26 | model |
| lock misses over 441 cases | 0 max | 0 | 0 | 0 | model |
| closed-loop bandwidth, least (MHz) | 1 min | 2.02 | 1.22 | 1.30 | model |
| closed-loop bandwidth, greatest (MHz) | 4 max | 3.37 | 2.90 | 3.06 | model |
| phase margin, least (deg) | 45 min | 52.5 | 50.2 | 61.4 | model |
| random jitter, 10 kHz to 25 MHz (ps rms) | 12 max | 1.82 | 2.41 | 1.55 | model, estimate |
| random jitter at tt (ps rms, stretch row) | 9 max, tt | 1.82 | | | model, estimate |
| slips through a 90 mV, 100 ns droop (stretch row) | 0 max | 0 | 1 (missed) | 0 | model |
| logic bench failures | 0 max | 0 | | | logic, model |
| calibration failure flagged | 1 min | 1 | | | logic, model |
| unknown outputs after reset | 0 max | 0 | | | logic, Icarus |
| skew cases that lose lock with the routed sample skew | 0 max | 0 | 0 | 0 | model, flow's clock tree |
| route violations of the logic | 0 max | 0 | | | flow, routed logic |
| antenna violations of the logic | 0 max | 0 | | | flow, routed logic |
| setup slack at the slow corner (ns) | 0 min | 0.343 | | | flow, routed logic |
| hold slack at the slow corner (ns) | 0 min | 0.132 | | | flow, routed logic |
| setup slack at the fast corner (ns) | 0 min | 0.812 | | | flow, routed logic |
| hold slack at the fast corner (ns) | 0 min | 0.063 | | | flow, routed logic |
| derate in the timing (%) | 5 min | 5.0 | | | flow, routed logic |
| logic power (mW) | 20 max, tt | 1.57 | | | flow, routed logic, estimate |
| total power, analog blocks and logic (mW) | 20 max, tt | 7.84 | | | goal of the loop's and the flow's power |

The ring configuration also passed DRC (KLayout deck and Magic, no violation) and LVS on the drawn ring, 92.3 by 88.8 um (8196 um2). The faults ring_on_vdda, search_sign and wide_fine_slices were each caught by their rows in the same run, and bank_via by the ring configuration's LVS. The logic's figures come from the stock OpenROAD flow on sky130hd (slow corner ss, 100 C, 1.60 V and fast corner ff, -40 C, 1.95 V, the kit's Liberty), and its power is an estimate at the typical corner with a stated input activity.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). It runs every bench of `signoff/elkdroopclock.toml` at the typical, slow and fast corners and holds each figure to the specification's locked limits, and `signoff/ring.toml` checks the drawn ring (DRC in KLayout and Magic, LVS, and its row osc_high on the extracted netlist). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints in full.

Other tools: ngspice 45 with the SKY130 PDK under `$PDK_ROOT`, g++ (C++17), make, Python 3.11 with the klayout module as `$PYTHON_EXE` (the ring's layout), Magic and netgen (which signoff runs for DRC, LVS and extraction), Verilator and Icarus Verilog (the logic and the model), and Yosys with read_slang (`make rtl-lint`). gnuplot is needed only for the plots.

## Commands

| command | what it runs |
|---|---|
| `make loop` | the closed loop on transistors at the typical corner, printing its figures (locked, spurs, power, model agreement) |
| `make check` | the tests, the RTL lint, then `signoff run` on every configuration in signoff/ and the pending list; CI runs it through `.ci/run` |

The datasheet's Verification section lists the other make targets.
