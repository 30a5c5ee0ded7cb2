# Duty at divide-by-1: mismatch

The duty bench (benches/duty.sp) runs the extracted bias, ring and outbuf with outdiv at divide-by-1 into 100 fF, 16 mismatch samples a corner, and the rows duty_low_3sigma and duty_high_3sigma judge the mean less or plus three standard deviations of those samples. With outbuf as first drawn, the least sample at ss was 45.83% (sample 16), the standard deviation 1.06 point and the mean less three of them 45.09%. Sample 16 was the least at tt and ff as well.

## How the kit applies mismatch

signoff writes `MC_MM_SWITCH=1` and `.option seed=N` into each sample's header.spice, with the corner's own parameter files. In the kit's continuous models (libs.tech/combined/continuous/models_fet.spice) the only mismatch term of nfet_01v8 and pfet_01v8 is a threshold shift, `sw_mm_vth0 * AGAUSS(0,1,1) / sqrt(l*w*mult)`. One draw is taken for every device instance when the netlist is expanded, in netlist order, so the draws do not depend on the corner. A change in the number of devices reorders them, and a sample number before and after such a change does not name the same draws. Every extracted finger is an instance of its own.

For nfet_01v8 the term is further multiplied by the kit's small-geometry factors of delvto, `(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)`, which pfet_01v8 does not apply to its mismatch. A narrow nfet is therefore much worse matched than its area suggests.

| device (l = 0.15 um) | sigma of threshold (mV) |
|---|---|
| nfet 0.5 um | 44 |
| nfet 0.84 um | 24 |
| nfet 1.2 um | 17 |
| nfet 1.625 um | 13 |
| pfet 1.35 um | 13 |
| pfet 2.7 um | 9 |

## Cause

The thresholds of sample 16 at ss were printed from ngspice (`@m...[delvto]` with and without `MC_MM_SWITCH`). outbuf's first-stage nfet (xn1, 0.5 um) drew +87.7 mV, 2.0 sigma. Sample 16 was rerun with that one draw removed, by `mult=1e12` on its instance, which leaves the order of the other draws as it was. The least duty rose from 45.83 to 48.83%, and with every draw of outbuf removed it read 48.56%. The same removal raised sample 16 from 47.38 to 49.13% at tt and from 48.74 to 49.40% at ff. The devices of outdiv's divide-by-1 path drew under 25 mV in that sample. The 0.5 um nfet drove 4.4 um of the second stage's gates, so its fall was slow and its delay the most sensitive to its threshold.

## Fix

The first two stages of outbuf were widened. Every nfet finger is now 1.2 um or wider.

| stage | PMOS before (um) | NMOS before (um) | PMOS now (um) | NMOS now (um) |
|---|---|---|---|---|
| 1 | 1.35 | 0.5 | 2.7 | 1.2 |
| 2 | 3.2 (2 x 1.6) | 1.2 | 4.8 (3 x 1.6) | 2.4 (2 x 1.2) |
| 3 | 7.5 (4 x 1.875) | 2.8 (2 x 1.4) | unchanged | unchanged |
| 4 | 17 (8 x 2.125) | 6.5 (4 x 1.625) | unchanged | unchanged |

The first stage's PMOS sets the nominal duty. The second stage was widened because its 1.2 um nfet, driving the third stage, moved the duty up at ss by about 1 point more than at ff. The cell grew from 96 to 100 um2, and outdiv's output now drives 3.9 um of gate in place of 1.85 um.

The attempts below were made on scratch copies of the layout, each extracted and run with `signoff sim signoff/elkdroopclock.toml duty --corner ss -j 2`. The nominal duty is the same bench's deck with every draw removed (`mult=1e12` on every transistor), as the least and greatest duty over both of its bands. The deviation is that of duty_min_pct over 16 samples at ss.

| stage 1 (p / n) | stage 2 (p / n) | nominal ss (%) | nominal tt (%) | nominal ff (%) | deviation at ss (point) |
|---|---|---|---|---|---|
| 1.35 / 0.5 | 3.2 / 1.2 | 48.50 to 48.98 | 48.85 to 49.36 | 49.22 to 49.88 | 1.06 |
| 2.4 / 1.2 | 3.2 / 1.2 | 51.10 to 52.55 | 50.25 to 51.17 | 49.56 to 50.56 | 0.49 |
| 3.2 / 1.2 | 3.2 / 1.2 | 50.09 to 51.12 | 49.39 to 50.08 | 48.88 to 49.76 | 0.50 |
| 3.2 / 1.2 | 4.8 / 2.4 | 49.05 to 49.77 | 48.77 to 49.27 | 48.52 to 49.21 | not run |
| 2.5 / 1.2 | 4.8 / 2.4 | 50.00 to 51.09 | 49.72 to 50.30 | 49.32 to 50.13 | 0.55 |
| 2.7 / 1.2 | 4.8 / 2.4 | 49.69 to 50.68 | 49.32 to 49.96 | 49.07 to 49.84 | 0.54 |

## Results

Every figure in this section comes from `signoff sim signoff/elkdroopclock.toml duty --corner C -j 2` on the extracted blocks, before and after the change. duty_min_pct and duty_max_pct are the least and greatest duty over the bench's two bands in each sample.

| corner | least duty_min (%) | deviation of duty_min | mean less 3 deviations (%) | greatest duty_max (%) | deviation of duty_max | mean plus 3 deviations (%) |
|---|---|---|---|---|---|---|
| ss, before | 45.83 | 1.06 | 45.09 | 50.92 | 1.22 | 52.41 |
| ss, after | 48.42 | 0.54 | 47.87 | 51.58 | 0.66 | 52.38 |
| tt, before | 47.38 | 0.65 | 46.80 | 50.62 | 0.81 | 51.70 |
| tt, after | 48.35 | 0.45 | 47.87 | 50.89 | 0.50 | 51.32 |
| ff, before | 48.74 | 0.44 | 48.18 | 51.14 | 0.58 | 51.96 |
| ff, after | 48.70 | 0.32 | 48.34 | 50.92 | 0.41 | 51.24 |

The nominal duty, with every draw removed from the same decks, moved as follows.

| corner | before (%) | after (%) |
|---|---|---|
| ss | 48.50 to 48.98 | 49.69 to 50.68 |
| tt | 48.85 to 49.36 | 49.33 to 49.96 |
| ff | 49.22 to 49.88 | 49.05 to 49.84 |

The 64-sample run is `make duty-64`, which runs `signoff sim signoff/elkdroopclock.toml duty --corner ss --samples 64 -j 2 --out build/duty_64`. Both duty rows and both statistics are judged on the 64 samples.

| figure | least (%) | greatest (%) | mean (%) | deviation | mean less or plus 3 deviations (%) |
|---|---|---|---|---|---|
| duty_min_pct | 48.11 | 50.48 | 49.55 | 0.50 | 48.06 |
| duty_max_pct | 48.78 | 51.58 | 50.49 | 0.60 | 52.29 |

The least sample was 51. The run took 997 s of CPU and 515 s of wall time.

outbuf's own configuration (`signoff run signoff/outbuf.toml -j 1`) passed, with output_edge at 58.39 ps at tt, 69.74 ps at ss and 51.29 ps at ff (58.61, 70.16 and 51.42 ps before). The droop bench at tt gave droop_stretch 10.29% (10.32% before).

The runs were made on commit 862bd22 with the duty limits file included in signoff/elkdroopclock.toml, the outbuf sizes above in spice/outbuf.spice and layout/outbuf.py, and benches/top_wires.spice written again from them (`make gds extracted wires`). The bias, ring, div16 and outbuf are extracted and outdiv is the schematic of that commit. They shared an 8-core machine with other simulations. Only ss was run with 64 samples, and the crossings were not run.

## With the retimed outdiv

The clean-clone CI run of commit 5887473 ran the duty bench with the resized outbuf and the retimed outdiv's schematic (16 samples a corner, the other blocks extracted).

| corner | least sample (%) | mean less three standard deviations (%) | greatest sample (%) | mean plus three standard deviations (%) |
|---|---|---|---|---|
| tt | 48.43 | 48.17 | 50.83 | 51.72 |
| ss | 48.42 | 48.26 | 51.81 | 53.06 |
| ff | 48.67 | 48.53 | 50.60 | 51.20 |

Every duty row is met at every corner. `make duty-64` was not run again on this divider.
