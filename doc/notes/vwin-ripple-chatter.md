# vwin: chatter at ff from the detector ripple

With the regular PMOS pair in weak inversion (doc/notes/vwin-threshold-mismatch.md) the low comparator's first stage grew fast enough to follow the ripple at twice the reference. At ff the detector and filter leave 49 mV peak to peak on vctrl at mid window, against a hysteresis of vdda/58 (33 mV at 1.89 V). The vwin bench at ff (`signoff sim signoff/elkdroopclock.toml vwin --corner ff`, schematic) counted 3 toggles of lo in each low crossing, so vwin.chatter read 2. The high comparator, whose first stage carries the gate of a 4/4 um gain device, toggled once.

A 130 fF MIM capacitor (xlo_slow) now loads lo_stage1, so the first stage averages the ripple as the high one does. The same run then counted one toggle in every crossing. The slower stage adds a few millivolts to each measured threshold at the bench's ramp of 0.02 mV/ns, which the loop's far slower drift does not see.
