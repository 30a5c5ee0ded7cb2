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

Every figure below comes from one clean-clone CI run of commit 5887473 (`.ci/run` with an empty HOME, every configuration SIGNOFF PASS but outdiv's, which is SIGNOFF OPEN on its own row), on an 8-core AMD EPYC machine in 38.2 minutes and 204.7 CPU-minutes. The benches of `signoff/elkdroopclock.toml` simulate eight blocks extracted with the macro's wiring, and outdiv as its schematic, because the drawn divider still misses select_runts at ss and ff and its output stopped at ss, -40 C, 1.71 V (`signoff/pending`). signoff therefore marks these rows met on the schematic. Model rows come from the loop model on the block figures measured in the same run, random jitter is an estimate from the ring's impulse sensitivity and device noise, and the bandwidth and phase margin are judged over the whole held window at every vcore from 1.71 to 1.89 V in every band that serves 704 to 896 MHz.

| figure | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| lowest frequency in the control window (MHz) | 704 max | 473.7 | 334.3 | 676.3 | ring, extracted |
| highest frequency in the control window (MHz) | 896 min | 1282.9 | 951.3 | 1729.4 | ring, extracted |
| least overlap of adjacent bands (MHz) | 15 min | 23.7 | 16.8 | 35.8 | ring, extracted |
| lock time, presets 0 to 63, 44 to 56 MHz (us) | 15 max | 9.82 | 10.32 | 9.72 | model |
| closed-loop bandwidth over the held window (MHz) | 1 to 4 | 1.75 to 3.09 | 1.50 to 2.79 | 1.65 to 3.02 | model |
| least phase margin over the held window (deg) | 45 min | 57.9 | 53.0 | 64.3 | model |
| random jitter, 10 kHz to 25 MHz, 800 MHz (ps rms) | 12 max | 2.12 | 2.43 | 1.94 | model, estimate |
| spur at 50 / 100 MHz offset (dBc) | -32 max | -53.7 / -56.4 | -53.5 / -51.9 | -48.3 / -50.4 | loop on transistors, extracted |
| period stretch, 90 mV droop in 2 ns (%) | 3 min | 10.09 | 9.98 | 9.34 | droop, extracted |
| duty at divide-by-1, least of 16 mismatch samples (%) | 45 min | 48.43 | 48.42 | 48.67 | duty, extracted |
| duty at divide-by-1, mean less three standard deviations (%) | 45 min | 48.17 | 48.26 | 48.53 | duty, extracted |
| duty at divide-by-1, greatest of 16 mismatch samples (%) | 55 max | 50.83 | 51.81 | 50.60 | duty, extracted |
| duty at divide-by-1, mean plus three standard deviations (%) | 55 max | 51.72 | 53.06 | 51.20 | duty, extracted |
| power at 800 MHz, analog blocks (mW) | 20 max | 6.71 | | | loop on transistors, extracted |
| power at 800 MHz, analog blocks and logic (mW) | 20 max | 8.28 | | | loop and the logic's flow estimate |
| macro outline (mm2) | 0.04 goal | 0.045 | | | macro LEF, 223.80 by 200.46 um |

The loop locked on transistors at every corner, and on the extracted macro at tt. The stretch rows give 2.12 ps of random jitter at tt (9 ps max) and 1, 2 and 1 slips through a 90 mV, 100 ns droop at tt, ss and ff (none allowed), which stays open with the plan's analysis in `signoff/pending`. The macro's outline is over the plan's area goal since outdiv was redrawn. doc/margins.rst, included in the datasheet, gives every row of the same run with its margin beside those of earlier steps, and `signoff/pending` every figure that is still open.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). It runs every bench of `signoff/elkdroopclock.toml` at the typical, slow and fast corners and holds each figure to the specification's locked limits, the macro's and each block's configuration check the drawings, and `signoff/ring.toml` checks the drawn ring (DRC in KLayout and Magic, LVS, and its row osc_high on the extracted netlist). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints in full.

Other tools: ngspice 45 with the SKY130 PDK under `$PDK_ROOT`, g++ (C++17), make, Python 3.11 with the klayout module as `$PYTHON_EXE` (the ring's layout), Magic and netgen (which signoff runs for DRC, LVS and extraction), Verilator and Icarus Verilog (the logic and the model), and Yosys with read_slang (`make rtl-lint`). gnuplot is needed only for the plots.

## Commands

| command | what it runs |
|---|---|
| `make loop` | the closed loop on transistors at the typical corner, printing its figures (locked, spurs, power, model agreement) |
| `make check` | the tests, the RTL lint, then `signoff run` on every configuration in signoff/ and the pending list; CI runs it through `.ci/run` |

The datasheet's Verification section lists the other make targets.
