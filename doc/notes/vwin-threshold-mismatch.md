# vwin: threshold spread under mismatch

The first netlist had an lvt PMOS pair (1/1 um) in the low comparator, a regular NMOS pair (1/1 um) in the high one, and a 42-unit string of res_high_po_0p35 (l=6) for a hysteresis of vdda/42. It met every threshold row at tt, ss and ff. Sixteen mismatch samples at tt (`signoff sim signoff/elkdroopclock.toml vwin --corner tt --samples 16`, schematic) spread the low thresholds with a sigma of 13.1 mV and the high ones with 7.2 mV. lo_rise_frac reached 0.2733 and lo_fall_frac fell to 0.2226, each outside the 0.23 to 0.27 rows in 4 of 16 samples, and hi_fall_frac fell to 0.7299 in 2 samples.

The kit's threshold mismatch coefficient is 10.9 mV um for pfet_01v8_lvt against 5.9 for pfet_01v8 and 3.4 for nfet_01v8, so the low pair was the main term. Three changes followed.

| change | reason |
|---|---|
| low pair of regular PMOS at 10/0.35 um in weak inversion, with the PMOS sources (xpbias, xlo_tail, xlo_load) widened to 8/2 um | half the offset for the same gate area, and the tail stays saturated at ss, -40 C |
| high pair at 2/1 um, its lvt mirror at 2/4 um | pair offset near 3 mV, and the long mirror adds little at the input |
| 58-unit string of res_high_po_0p69 (l=10), hysteresis vdda/58 | less tap mismatch, and more of the 0.02 vdda row left for offset; 31 mV still exceeds the 27 mV ripple at tt |

An intermediate pair of 3/1 um regular PMOS gave a sigma of 5.0 mV, but at ss, -40 C, with vctrl at 0.24 vdda, its tail had 0.11 V across it against a saturation voltage of 0.23 V and passed 1.9 uA instead of 2.8 uA (operating point, scratch run). At 10/0.35 um with the wider sources the tail has 0.23 V against 0.12 V.

The input capacitance grew from 4.3 to about 12 fF, so its row allows 15 fF. The spread of the final netlist is in doc/notes/vwin-design.md.
