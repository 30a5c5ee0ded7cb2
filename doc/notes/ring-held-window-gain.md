# Ring: gain over the held window

## Failure

After the search, TRACK leaves a lock point anywhere between lo's assert level and hi's (about 0.22 and 0.78 of vdda with the ripple on vctrl counted), and drift in temperature or vcore moves it there. On the drawn ring, with step and clip legs on lvt switches, band 32 at tt gave 6.8 to 10.3 MHz/V between 0.22 and 0.31 of vdda and 40 to 50 MHz/V above vdda/2 (scratch run of bias, ring and div16 on the extracted ring, 21 points 1/32 of vdda apart, each the mean frequency over 20 ns after 10 ns of settling). The ring bench's held-window figures agree (``held_kvco_min`` 4.9 MHz/V in band 33 at tt, ``signoff sim`` of the ring bench, extracted). The loop's bandwidth falls to about 0.3 MHz at such a lock point.

## Cause

Both legs switch on an lvt device whose threshold is 0.39 to 0.57 V over the corners, and 0.48 to 0.65 V with 0.5 V of source bias (DC runs of a W 1, L 0.5 um device at 200 nA). Below that no leg adds capacitance, whatever its size. Thresholds that track vdda cannot start lower either, because a switch's source cannot sit below vss.

## Fix, designed in scratch runs

Each slice gets a clip leg on a native switch (sky130_fd_pr__nfet_03v3_nvt), whose threshold is -0.25 to 0 V over the corners. It conducts whenever the ring node is below about vctrl plus 0.1 to 0.2 V, so its MIM swings from ground up to that level every cycle, and the capacitance it adds grows with vctrl over the whole control window at every corner. The threshold moves the curve but not its slope. Slices sit on bits 2 to 5 and on the base, in the bank's ratio, and the step and clip legs on lvt switches go.

The native switch is 0.7 um long. In the kit's 0.5 to 0.6 um bins with W of 1 um or more the noise model gives NaN in .noise at -40 C (tt, ss and ff devices alike), which would stop the noise estimate at ff, while the 0.6 to 0.9 um bins give finite noise at every corner. At 0.7 um the native legs also hold their gain across the window without lvt clip legs beside them.

| slice | native switch W (um), L 0.7 um | MIM side (um), to the slice's plate |
|---|---|---|
| base | 4.37 | 2.73, to vss |
| bit 5 | 5.61 | 3.41 |
| bit 4 | 2.86 | 2.41 |
| bit 3 | 1.38 | 1.66 |
| bit 2 | 0.66 | 1.13 |

The sizes come from scratch runs of single bands on a copy of the extracted ring with the new legs added without their wiring (10 points 1/16 of vdda apart from 7/32 to 25/32, each the mean over about 17 ns after 8 ns of settling). Each candidate was judged by the least and greatest product of Kpd and Kvco over the held window in the bands that serve 704 to 896 MHz, against about 13 and 40 (V/rad times MHz/V), where the loop transfer with each corner's filter reaches 1 and 4 MHz.

| candidate | Kpd Kvco in serving bands, tt, ss, ff and both crossings | overlap of ss bands 62 and 63 (MHz) |
|---|---|---|
| drawn ring, lvt step and clip legs | 3.9 to 28.6 in band 32 at tt alone | 9.8 (ring bench, CI run of 0188741) |
| native clip, L 0.5 um, on base and bits 4 and 5 | 8.2 to 19.6 | not run |
| native and lvt clip on bits 2 to 5 and base, 1.5 times too strong | 17.6 to 46.4 | not run |
| native, L 0.5 um, with lvt clip on base and bit 5 | 16.5 to 35.3 | 15.5 |
| native, L 0.7 um, no lvt clip (table above) | 16.6 to 32.6 | 15.5 |

The greatest product falls at ss, -40 C, 1.71 V in the fastest serving band and the least at ff and at ff, 125 C, 1.71 V in the slowest. Between them the ring's fractional gain at one frequency differs by about 1.35, because a slow, cold ring swings less under its header and the clip's share of that swing is larger. Within a band the gain varies by less than 1.25 to 1 across the held window.

With the table's legs in a scratch copy of the extracted ring and a matching scratch schematic, the benches gave the following at tt (``signoff sim``, scratch, not committed): model bench over the held window bandwidth 1.55 to 3.25 MHz, phase margin 58.8 degrees, random jitter 2.63 ps (estimate), lock_misses 0, droop_searches 0, skew and drift rows met; at tt devices, 125 C, 1.71 V bandwidth 1.55 to 2.71 MHz and 62.2 degrees; loop bench spurs -55.2 and -52.6 dBc, model_agreement 5.80%, power 6.26 mW; droop bench 10.43% at tt and 15.01% at ss, -40 C, 1.71 V, over the project's 15% ceiling (14.97% on the drawn ring). The run at tt devices, -40 C, 1.71 V did not finish within its 20 minutes. These runs came before the legs were drawn, and the drawn legs are described in doc/notes/ring-native-legs.md.
