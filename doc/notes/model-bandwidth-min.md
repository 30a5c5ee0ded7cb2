# Model: least bandwidth at the typical corner

The model bench at tt (`signoff sim signoff/elkdroopclock.toml model --corner tt`, schematic blocks, ring.spice 722982b5b915 with bias.spice 4b24b44722c5) gives a least closed-loop bandwidth of 0.72 MHz against the specification's 1 MHz. The lowest lock point is band 48 from a 44 MHz reference, at vctrl 0.651 V, where the slope of the band's curve is only 16.2 MHz/V. At ss the same bench gives 2.03 to 3.08 MHz, because the slow ring serves 704 to 896 MHz from bands 2 to 13 with 38 to 62 MHz/V.

The cause is the ring's gain in its slower bands. Between the lower two control points of the guarded window (vdda/4 and 3 vdda/8) those bands gain less than 20 MHz/V, where a type I loop with Kpd = vdda/pi needs about 24 MHz/V for 1 MHz.

The filter's fitted output capacitance adds to it. The AC run of the filter loaded by vwin and by the ring (stopped, at the centre band) gives C2 = 0.48 pF, twice the drawn 0.24 pF, because the gates of the fine switches hang on vctrl. With the drawn value the least bandwidth would be 0.82 MHz, so the load costs about an eighth of the bandwidth at the low end but does not cause the miss.

The fix belongs to the ring. With the redesigned ring (lvt inverters and staggered fine slices, `make model-params`, ring.spice a9b05c2653b6 at tt and 8e9bacb4b3df at ss) the model bench gives 1.55 to 3.77 MHz at tt and 1.81 to 3.20 MHz at ss. At ff the model on the parameter set from ring.spice 7b043bb64959 gives 1.68 to 4.09 MHz, so the greatest bandwidth now misses there.
