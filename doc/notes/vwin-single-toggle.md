# vwin: one toggle a crossing under 4% ripple

The row single_toggle of signoff/vwin.limits.toml is measured by benches/vwin_toggle.sp on the extracted vwin (bench vwin of signoff/vwin.toml). vctrl is driven through the project's RC-RC filter at the detector's output resistance of 450 ohm, from a slow ramp carrying a 100 MHz square of zero mean. The filter is the drawn lpf, listed with its layout in signoff/vwin.toml, so the bench simulates it extracted. The first form of the bench wrote the filter into the deck in kit devices, because with lpf listed as a cell without layout `signoff run signoff/vwin.toml` simulated only the schematic and failed the row with "lpf has no layout yet; met on the schematic".

The filter of spice/lpf.spice takes 40 dB (tt) to 45 dB (ss) off 100 MHz, more than the 30 dB of its row, so a rail-to-rail square leaves only 19 to 49 mV on vctrl. The deck therefore sets the square's swing from an AC run of the filter with vwin at 100 MHz, for a fundamental of 4.4% of vdda peak to peak on vctrl. The swing is 3.5 V at ff and 10.1 V at ss. The transient then measures the peak-to-peak difference between vctrl and the output of a twin filter fed by the ramp alone, in each crossing window, and stops the run if the least of the four is under 4% of vdda.

The ramp crosses 0.2 to 0.3 of vdda and 0.7 to 0.8 of vdda once each way, at 0.09 mV/ns at 1.8 V, with fast moves between the windows. At that rate the mean takes about 900 ns (90 ripple periods) to cross the ripple band and 350 ns (35 periods) to cross the hysteresis. extra_toggles is the sum over the four windows of the toggles of lo and hi, less one, taken as a magnitude, so a missed crossing counts as well. A corner takes about 35 s (`signoff sim signoff/vwin.toml vwin --corner tt`, extracted).

## Results

The first six lines come from `signoff run signoff/vwin.toml` with the filter written in kit devices (extracted vwin), and from `signoff sim signoff/vwin.toml vwin --corner CORNER --schematic` with the same deck. With the drawn lpf extracted as well, the same run gives 81.2, 77.4 and 85.0 mV of ripple at tt, ss and ff, and no extra toggle.

| corner | filter gain at 100 MHz | swing (V) | ripple on vctrl (mV) | ripple / vdda | extra_toggles |
|---|---|---|---|---|---|
| tt, extracted | 0.0104 | 5.95 | 80.6 | 0.0448 | 0 |
| ss, extracted | 0.0059 | 10.08 | 76.6 | 0.0448 | 0 |
| ff, extracted | 0.0188 | 3.48 | 84.7 | 0.0448 | 0 |
| tt, schematic | 0.0109 | 5.68 | 76.2 | 0.0423 | 0 |
| ss, schematic | 0.0061 | 9.66 | 72.8 | 0.0426 | 0 |
| ff, schematic | 0.0197 | 3.31 | 79.5 | 0.0421 | 0 |

The schematic met the row as drawn, so spice/vwin.spice is unchanged. Scratch copies of the deck, run on the extracted vwin, checked the rate and the margin:

| change | corner | ripple (mV) | extra_toggles |
|---|---|---|---|
| ramp at 0.045 mV/ns | ff | 83.7 | 0 |
| ramp at 0.02 mV/ns, as benches/vwin.sp | ff | 82.8 | 0 |
| swing for 8.8% of vdda | ff | 163.2 | 0 |
| swing for 8.8% of vdda | tt | 156.7 | 0 |
