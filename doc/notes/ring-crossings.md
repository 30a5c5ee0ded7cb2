# Ring: corners and crossings

The ring, droop and duty benches were run once more on the present netlists at the three corners and at the two crossings that the specification's ranges allow: slow devices at -40 C and 1.71 V, and fast devices at 125 C and 1.71 V. Every figure comes from the schematic with estimated wire loads, one `signoff sim signoff/elkdroopclock.toml BENCH --corner C` run each, with `--at temp=T --at vdd=1.71 --at vcore=1.71` for the crossings. None comes from an extracted layout or from the model.

## Range and fine tuning (ring bench)

These figures come from the ring with its bank 6% larger, its fixed MIM 3% smaller and its step legs at 0.5 um (doc/notes/ring-slow-end-ff.md), in the clean-clone CI run of commit c2af956 (`signoff run`, schematic), which ran the ring bench at the three corners and at both crossing rows.

| figure | tt | ss | ff | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| f_low (MHz), 704 max | 479.4 | 342.5 | 678.7 | 361.2 | 516.4 |
| f_high (MHz), 896 min | 1356.7 | 994.9 | 1851.5 | 1105.4 | 1345.0 |
| least overlap of adjacent bands (MHz), 15 min | 18.9 | 10.4 | 31.6 | 15.5 | 16.2 |
| largest band step, all bands (%) | 2.51 | 2.68 | 2.70 | 2.87 | 2.49 |
| serving bands | 16 to 34 | 2 to 14 | 38 to 63 | 5 to 19 | 19 to 38 |
| largest step between serving bands (%) | 1.91 | 2.54 | 1.54 | 2.59 | 1.98 |
| least guarded fine range, either side (%) | 1.65 | 1.72 | 1.62 | 2.09 | 1.24 |
| greatest Kvco in the guarded window (MHz/V) | 65.6 | 57.5 | 65.4 | 99.0 | 51.8 |
| least Kvco in the guarded window (MHz/V) | 13.3 | 22.2 | 12.3 | 14.7 | 13.5 |

The locked range rows hold at the three corners and both crossings except band_overlap at ss, which is missed in the slow bands near 345 MHz (signoff/pending). f_high at ss keeps 11% above 896 MHz, and band 63 at ff now reaches 704 MHz near vdda/2.

Three of the plan's ring budgets are missed and stand in signoff/pending with their figures: the guarded fine range (1.62 to 1.72% against 1.8%), the greatest guarded Kvco at tt and ff (65.6 and 65.4 MHz/V against 62), and the largest serving step at ss (2.54% against 2.5%). The model bench, which closes the loop on each corner's own band table, finds no lock miss at any corner and holds bandwidth_max (3.49 MHz at tt, 2.81 at ss, 3.80 at ff, same run), so these misses cost margin, not a row. At the crossings only the range rows apply.

## Droop (droop bench)

| figure | tt | ss | ff | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| period stretch after 90 mV in 2 ns (%), 3 to 15 | 10.56 | 9.96 | 9.66 | 14.97 | 9.30 |

One `signoff sim signoff/elkdroopclock.toml droop` run of the present ring, schematic. The stretch stays between 3 and 15% at every corner and crossing, which the project's rows droop_stretch_ceiling, droop_stretch_ss_cold and droop_stretch_ff_hot now hold. The ring drawn as first (before the bank change) gave 15.05% at ss, -40 C.

## Duty (duty bench, 16 mismatch samples)

| figure | tt | ss | ff |
|---|---|---|---|
| duty at divide-by-1 (%), 45 to 55 | 48.0 to 51.1 | 48.0 to 51.8 | 48.2 to 50.4 |

Clean-clone CI run of commit c2af956, schematic. Every sample at ff now converges, with 1 Gohm on every node in place of 1 Tohm (doc/notes/ff-operating-point.md).
