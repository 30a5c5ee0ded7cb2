# Ring: corners and crossings

The ring, droop and duty benches were run once more on the present netlists at the three corners and at the two crossings that the specification's ranges allow: slow devices at -40 C and 1.71 V, and fast devices at 125 C and 1.71 V. Every figure comes from the schematic with estimated wire loads, one `signoff sim signoff/elkdroopclock.toml BENCH --corner C` run each, with `--at temp=T --at vdd=1.71 --at vcore=1.71` for the crossings. None comes from an extracted layout or from the model.

## Range and fine tuning (ring bench)

These figures come from the ring with its bank 6% larger, its fixed MIM 3% smaller and its step legs at 0.5 um (doc/notes/ring-slow-end-ff.md), in one `signoff sim signoff/elkdroopclock.toml ring` run of the three corners and both crossing rows (the bench deck then still carried outdiv and outbuf as loads, which move the frequency by 0.01%).

| figure | tt | ss | ff | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| f_low (MHz), 704 max | 479.1 | 342.4 | 678.4 | 361.2 | 516.6 |
| f_high (MHz), 896 min | 1356.7 | 994.8 | 1851.2 | 1105.9 | 1344.9 |
| least overlap of adjacent bands (MHz), 15 min | 18.8 | 10.6 | 31.3 | 15.3 | 16.1 |
| largest band step, all bands (%) | 2.48 | 2.71 | 2.68 | 2.91 | 2.51 |
| serving bands | 16 to 34 | 2 to 14 | 38 to 63 | 5 to 19 | 19 to 38 |
| largest step between serving bands (%) | 1.86 | 2.60 | 1.65 | 2.56 | 1.98 |
| least guarded fine range, either side (%) | 1.66 | 1.69 | 1.67 | 2.14 | 1.24 |
| greatest Kvco in the guarded window (MHz/V) | 67.3 | 57.6 | 64.3 | 99.4 | 51.6 |
| least Kvco in the guarded window (MHz/V) | 12.2 | 21.6 | 12.2 | 17.9 | 13.3 |

The locked range rows hold at the three corners and both crossings except band_overlap at ss, which is missed in the slow bands near 345 MHz (signoff/pending). f_high at ss keeps 11% above 896 MHz, and band 63 at ff now reaches 704 MHz near vdda/2.

Three of the plan's ring budgets are missed and stand in signoff/pending with their figures: the guarded fine range (1.66 to 1.69% against 1.8%), the greatest guarded Kvco at tt and ff (67.3 and 64.3 MHz/V against 62), and the largest serving step at ss (2.60% against 2.5%). The model bench, which closes the loop on each corner's own band table, finds no lock miss at any corner and holds bandwidth_max (3.79 MHz at tt, 3.40 at ff), so these misses cost margin, not a row. At the crossings only the range rows apply.

## Droop (droop bench)

| figure | tt | ss | ff | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| period stretch after 90 mV in 2 ns (%), 3 to 15 | 10.56 | 9.96 | 9.66 | 14.97 | 9.30 |

One `signoff sim signoff/elkdroopclock.toml droop` run of the present ring, schematic. The stretch stays between 3 and 15% at every corner and crossing, which the project's rows droop_stretch_ceiling, droop_stretch_ss_cold and droop_stretch_ff_hot now hold. The ring drawn as first (before the bank change) gave 15.05% at ss, -40 C.

## Duty (duty bench, 16 mismatch samples)

| figure | tt | ss | ff |
|---|---|---|---|
| duty at divide-by-1 (%), 45 to 55 | 48.1 to 51.1 | 48.0 to 51.8 | not measured |
| run time (s) | 306 | 268 | 1140 |

At ff, samples 5 and 9 did not get through the operating point in 6 minutes (gmin and source stepping failed, the pseudo-transient start did not end), so both duty rows stand unmeasured at ff. The other 14 samples finished.
