# Model: one gain for every vcore

## Failure

With vdda at 1.71 V and vcore at 1.89 V at tt, the model bench gave a least bandwidth of 0.31 MHz (Kvco 8.3 MHz/V in band 38 at 0.726 V), while its rows at the corners passed. The model moved every band curve by one supply sensitivity (df/f over dvcore, measured at vdda/2 in every eighth band), so the curve's slope, and with it the loop gain, was the one measured at the corner's own vcore whatever vcore the case ran at. The ring runs 13 to 17% faster from 1.71 to 1.89 V, so a lock at 704 MHz moves by about eight codes across the rail range, into bands that the corner's serving set had left unjudged.

## Fix

The model bench now measures every band curve at both ends of the rail range, 1.71 and 1.89 V, for the corner's vdda, and the model takes the frequency and the gain on the straight line between the two curves at the case's vcore. The bands judged are those that run inside 704 to 896 MHz somewhere in the held window at some vcore from 1.71 to 1.89 V, and each of them is judged at seven vcore levels 30 mV apart. The 800 MHz jitter points are taken at 1.71 V, at the corner's vcore and at 1.89 V.

To keep the bench's time, the sweeps were changed as well.

| change | reason |
|---|---|
| the tap drives div16's input buffer alone, not the whole divider | same period within 0.001% at eleven points of band 24 at tt, 26% less CPU |
| 4 ns after each vctrl step in place of 24 ns | after a vctrl step of vdda/16 the fast part of the bias settles with about 2 ns (35 ppm of the frequency at tt, band 14); what is left is the start-up creep of the off bank plates, about 3.5 ppm a nanosecond at 150 ns, which 24 ns did not remove either |
| 40 ns after the step from 1.71 to 1.89 V | the vcore step settles with about 15 ns at ss, -40 C |
| every point the mean of at least 8 whole periods, not 16 | the halves of 16-period windows agree within 0.006% |
| the serving bands at ten to eleven points from 1 mV below lo's assert level to 1 mV above hi's, no more than vdda/16 apart, at both rails | the held window and nothing outside it |
| every band at lo's and hi's assert levels and vdda/2 at 1.71 V, every eighth band once more at 1.89 V and vdda/2 | the search and the serving set; the higher curve of a band that does not serve is its lower one scaled by the ratio at vdda/2, interpolated between the measured bands |

The divider delay is now measured in a deck of its own (doc/notes/model-divider-delay.md).

## Figures

Model bench at tt on the extracted ring (scratch `signoff sim signoff/elkdroopclock.toml model --corner tt --at temp=27 --at vdd=1.8 --at vcore=1.8` on the working branch): serving bands 10 to 39 across the rail range against 15 to 33 at 1.8 V alone, bandwidth 1.75 MHz (band 35 at 1.89 V) to 3.11 MHz (band 12 at 1.71 V), phase margin 59.4 degrees or more, rail drift from 1.71 to 1.89 V across ten bands with no drop or slip, 13 CPU-minutes for the whole bench. At ss (125 C, 1.71 V) the same bench gave 1.47 to 2.79 MHz and 55.6 degrees in 11.3 CPU-minutes. Those runs waited 8 ns after each vctrl step. In the clean-clone CI run of commit 1fc0cd7, with 4 ns, the held window gave 1.72 to 3.10 MHz at tt, 1.40 to 2.85 MHz at ss, 1.64 to 3.01 MHz at ff, 1.90 to 3.05 MHz at ss, -40 C, 1.71 V and 1.21 to 2.63 MHz at ff, 125 C, 1.71 V, with 55.0 degrees of phase margin or more, and the whole CI run took 150.4 CPU-minutes.

A first run kept the coarse pass's points at the held window's edges next to the fine pass's points 1 mV outside them. Two readings 1 mV apart, each good to about 0.01%, made local slopes of 0 and 142 MHz/V at the window's edges, and the bench reported bandwidths of 0 and 6.3 MHz. A later pass's points now replace all of an earlier pass's points in a band at that vcore.
