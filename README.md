# elkdroopclock

elkdroopclock is a x16 clock multiplier for one core cluster of a many-core accelerator, on SKY130. A 50 MHz reference (44 to 56 MHz) sets a three-stage ring to 704 to 896 MHz, and an output divider of 1, 2 or 4 gives the cluster's clock (176 to 896 MHz). The loop is type I. The ring and the output buffer run on the cores' own rail (vcore), so the clock stretches within a few cycles when that rail droops, before the loop can react. Every other block runs on the quiet analog rail (vdda).

```
            vdda                                     vcore
  ref_in ─> ref_rx ─> xor_pd ─> lpf ──vctrl──> ring ─────ck────> outdiv ─> outbuf ─> clk_out (100 fF)
                        ^  hold              b0..b5 ^  ^ vbp       ^ s0 s1
                        │                           │  └─ bias <── en
                        └──── div_clk <── div16 <───┘ ck
```

| block | rail | function |
|---|---|---|
| ref_rx | vdda | Schmitt-input receiver for the reference |
| xor_pd | vdda | static CMOS XOR detector; hold forces its reference input low |
| lpf | | two RC sections of res_high_po and cap_mim_m3_1 |
| bias | vdda | resistor-referenced gate voltage (vbp) for the ring's header |
| ring | vcore | three inverters under a PMOS header, 6-bit MIM bank, fine slices on vctrl, tap buffer |
| div16 | vdda | four TSPC toggle stages |
| outdiv | vdda | divide by 1, 2 or 4, selects synchronised to ck; code 11 holds the output low |
| outbuf | vcore | inverter chain into the cluster's 100 fF |

The control logic (start-up, band search by counting, lock detection, watchdog, registers), the loop model and the ring's layout are not built yet; `signoff/pending` lists them with every row that waits on them. doc/datasheet.rst describes the design and the changes from the published loop that it carries.

## Results

Every figure below comes from the schematic (no block is drawn yet), simulated with estimated wire loads, in one `signoff run signoff/elkdroopclock.toml` inside `.ci/run` on a clean clone of commit 9c41a57 (SIGNOFF OPEN, 849 s on 8 cores). None comes from an extracted layout or from the model, which is not built yet.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lock on transistors (loop.locked) | 1 | 1 | 1 | 1 | loop |
| searched band for 800 MHz | | 28 | 17 | 47 | loop |
| spur at 50 MHz offset (dBc) | -32 max | -54.6 | -58.2 | -50.1 | loop |
| spur at 100 MHz offset (dBc) | -32 max | -65.8 | -61.6 | -50.9 | loop |
| power at 800 MHz, divide-by-1, 100 fF (mW) | 20 max, tt | 5.74 | | | loop |
| lowest frequency in the window (MHz) | 704 max | 492.9 | 402.6 | 639.2 | ring |
| highest frequency in the window (MHz) | 896 min | 1495.8 | 1247.3 | 1859.0 | ring |
| least overlap of adjacent bands (MHz) | 15 min | 21.7 | 8.3 (missed) | 37.7 | ring |
| largest band step (%) | | 2.85 | 2.88 | 2.92 | ring |
| least fine range on either side of a band centre (%) | | 1.27 | 0.73 | 1.83 | ring |
| Kvco at band centres, least to greatest (MHz/V) | | 25 to 135 | 10 to 101 | 44 to 175 | ring |
| period stretch, 90 mV droop in 2 ns (%) | 3 min | 21.4 | 15.6 | 28.7 | droop |
| duty at divide-by-1, 16 mismatch samples (%) | 45 to 55 | 47.3 to 50.6 | 48.7 to 52.5 | 46.3 to 48.9 | duty |
| outdiv shortest output phase (ps) | 500 min | 546.4 | 544.4 | 551.9 | outdiv |
| outdiv shortest period, skewed 01 and 10 swaps (ps) | 2000 min | 2225.6 | 2223.8 | 2227.8 | outdiv |

An earlier run had one ff mismatch sample of the duty bench stuck in ngspice's operating point; with KLU, a gmin of 100 pS and 1 Tohm on every node, all 48 samples finish (doc/notes/ring-duty.md). The overlap at ss is missed only among the slow bands below the 704 MHz end (8.3 MHz between bands 62 and 63, near 410 MHz); the bands that serve 704 to 896 MHz overlap by 17.4 MHz or more. The fine range and the spread of Kvco miss the plan's budgets (2.8% and 30 to 55 MHz/V), which the model's bandwidth rows will judge (doc/notes/ring-fine-tuning.md).

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). It runs every bench of `signoff/elkdroopclock.toml` at the typical, slow and fast corners and holds each figure to the specification's locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints in full.

Other tools: ngspice 45 with the SKY130 PDK under `$PDK_ROOT`, g++ (C++17) and make.

## Commands

| command | what it runs |
|---|---|
| `make loop` | the closed loop on transistors at the typical corner, printing its figures (locked, spurs, power) |
| `make check` | the measurement code's tests, then `signoff run` on every configuration in signoff/, then the pending list |

`make plots` remakes the plots in doc/plots from fresh typical-corner runs.
