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

Every figure below comes from the schematic (no block is drawn yet), simulated with estimated wire loads by `signoff sim signoff/elkdroopclock.toml BENCH --corner C` on the netlists of this tree. None comes from an extracted layout or from the model, which is not built yet.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lock on transistors (loop.locked) | 1 | 1 | 1 | 1 | loop |
| searched band for 800 MHz | | 28 | 17 | 47 | loop |
| spur at 50 MHz offset | -32 dBc max | -54.6 | -58.2 | -50.1 | loop |
| spur at 100 MHz offset | -32 dBc max | -65.8 | -61.6 | -50.9 | loop |
| power at 800 MHz, divide-by-1, 100 fF | 20 mW max at tt | 5.74 | 4.78 | 7.17 | loop |
| lowest frequency in the window | 704 MHz max | 493.4 | | | ring |
| highest frequency in the window | 896 MHz min | 1495.4 | | | ring |
| least overlap of adjacent bands | 15 MHz min | 21.0 | 8.1 (missed, bands 60 and 61) | | ring |
| period stretch, 90 mV droop in 2 ns | 3% min | 21.4 | 15.6 | 28.5 | droop |

The ring bench at ss and ff, the duty bench with 16 mismatch samples at each corner, and the outdiv bench are run by CI; its log prints their figures. The ss overlap figure is from a run of the ring bench at ss during design (doc/notes/ring-fine-tuning.md).

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). It runs every bench of `signoff/elkdroopclock.toml` at the typical, slow and fast corners and holds each figure to the specification's locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints in full.

Other tools: ngspice 45 with the SKY130 PDK under `$PDK_ROOT`, g++ (C++17) and make.

## Commands

| command | what it runs |
|---|---|
| `make loop` | the closed loop on transistors at the typical corner, printing its figures (locked, spurs, power) |
| `make check` | the measurement code's tests, then `signoff run` on every configuration in signoff/, then the pending list |

`make plots` remakes the plots in doc/plots from fresh typical-corner runs.
