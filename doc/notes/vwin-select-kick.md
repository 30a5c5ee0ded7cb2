# vwin: chatter from the threshold select

Each comparator takes its reference through one of two single-device switches (xlo_sel_high and xlo_sel_low, xhi_sel_high and xhi_sel_low) driven by its output and the complement. In the first netlist, with nothing else on lo_ref and hi_ref, the vwin bench at ss, -40 C, 1.71 V (`signoff sim signoff/elkdroopclock.toml vwin --corner ss --at temp=-40 --at vdd=1.71`, schematic, sine ripple of 32 mV peak to peak on vctrl) counted 3 toggles of lo while vctrl fell through the low threshold, so vwin.chatter read 2. A rerun of the same deck from its run folder counted one toggle, so the margin was thin rather than absent.

The waveform of that rerun showed the cause. lo_b falls about 1.5 ns before lo rises, and the gate charge of xlo_sel_low pulls lo_ref down by about 20 mV before xlo_sel_high lifts it to the upper tap. That step goes the wrong way, because a lower lo_ref reads as a higher vctrl, and at that moment the first stage sits within a few millivolts of its trip point.

A 50 fF MIM capacitor now holds each reference node (xlo_hold, xhi_hold). It divides the select charge by about ten, and with the tap's source resistance of about 56 kohm it settles a new threshold in about 3 ns. The same run then counted one toggle in every crossing, and so did scratch runs of that deck with the ripple raised to 40 and 48 mV.
