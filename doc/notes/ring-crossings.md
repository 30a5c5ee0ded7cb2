# Ring: corners and crossings

The ring, droop and duty benches were run once more on the present netlists at the three corners and at the two crossings that the specification's ranges allow: slow devices at -40 C and 1.71 V, and fast devices at 125 C and 1.71 V. Every figure comes from the schematic with estimated wire loads, one `signoff sim signoff/elkdroopclock.toml BENCH --corner C` run each, with `--at temp=T --at vdd=1.71 --at vcore=1.71` for the crossings. None comes from an extracted layout or from the model.

## Range and fine tuning (ring bench)

| figure | tt | ss | ff | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| f_low (MHz), 704 max | 495.7 | 354.0 | 701.0 | 373.6 | 533.4 |
| f_high (MHz), 896 min | 1350.5 | 990.1 | 1843.1 | 1099.9 | 1339.8 |
| least overlap of adjacent bands (MHz), 15 min | 20.6 | 11.3 | 33.5 | 16.8 | 17.3 |
| largest band step, all bands (%) | 2.34 | 2.57 | 2.54 | 2.81 | 2.39 |
| serving bands | 17 to 36 | 2 to 15 | 40 to 63 | 5 to 19 | 20 to 40 |
| largest step between serving bands (%) | 1.70 | 2.44 | 1.56 | 2.47 | 1.87 |
| least guarded fine range, either side (%) | 1.83 | 1.80 | 1.77 | 2.00 | 1.30 |
| greatest Kvco in the guarded window (MHz/V) | 68.9 | 59.9 | 63.3 | 105.6 | 49.8 |
| least Kvco in the guarded window (MHz/V) | 10.3 | 19.1 | 15.5 | 15.3 | 16.4 |

The locked range rows hold at the three corners and both crossings except band_overlap at ss, which is missed in the slow bands below 470 MHz (signoff/pending). f_high at ss keeps 10% above 896 MHz for the drawn ring, and so does the project's own row at ss, -40 C (986 MHz). With the mixed pull-ups ss at 125 C is the slowest condition and ff at -40 C the fastest, so f_low at ff has only 3 MHz of margin.

The guarded fine range is 1.83% at tt and 1.80% at ss, and 1.77% at ff, just under the plan's 1.8%. The weakest bands are 36 at tt, 15 at ss and 61 at ff, in which bits 0 to 3, which carry no slice, hold much of the bank's capacitance. Kvco exceeds 62 MHz/V at tt (68.9 MHz/V) in bands 17 to 20, centred 880 to 925 MHz, between 3/8 and 1/2 of vdda where the step legs come in, and at ff (63.3 MHz/V) in the fastest serving bands. At the crossings only the range rows apply. There the gain reaches 106 MHz/V at ss, -40 C, and the fine range falls to 1.30% at ff, 125 C.

## Droop (droop bench)

| figure | tt | ss | ff | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| period stretch after 90 mV in 2 ns (%), 3 min | 10.24 | 9.94 | 9.73 | 15.05 | 9.25 |
| run time (s) | 18 | 22 | 38 | 23 | 26 |

The stretch stays between the row's 3% and the plan's 15% at every corner and at ff, 125 C. At ss, -40 C it is 15.05%, 0.05 points over the plan's bound (doc/notes/ring-supply-sensitivity.md).

## Duty (duty bench, 16 mismatch samples)

| figure | tt | ss | ff |
|---|---|---|---|
| duty at divide-by-1 (%), 45 to 55 | 48.1 to 51.1 | 48.0 to 51.8 | not measured |
| run time (s) | 306 | 268 | 1140 |

At ff, samples 5 and 9 did not get through the operating point in 6 minutes (gmin and source stepping failed, the pseudo-transient start did not end), so both duty rows stand unmeasured at ff. The other 14 samples finished.
