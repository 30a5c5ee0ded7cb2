# div16: duty of div

div drives the detector's fb input, and with hold high the held control voltage sits at vdda times the duty of fb, so any duty error of div moves the control voltage at which the band search counts (doc/notes/xor_pd-hold_offset.md).

## Cause

The last toggle stage first had stage 3's sizes. Both edges of q4 follow a rising edge of q3, but the fall goes through three gates (y falls, qb rises, q falls) and the rise through two (qb falls, q rises). In a scratch transient of the schematic, with ck at 800 MHz through the ring's tap buffer sizes on vcore and div on the schematic detector and 4 fF, q4 rose 220 ps and fell 335 ps after q3 at tt. div's duty was 50.62% at tt, 50.71% at ss and 50.50% at ff. With the whole divider driving fb, the detector's held control voltage read 12.1, 16.2 and 8.8 mV above vdda/2.

## Fix

Stage 4 is now its own subcircuit, div16_last_stage, with every device still 0.3 um long. The falling path is faster (xn2 and xn3 0.84 um, xp4 1.0 um, xnq 0.84 um) and the rising path slower (xpq 0.42 um). On the schematic this alone gave 50.03% at tt but 49.87% at ss and 50.08% at ff. The output driver then takes up the spread between corners: xpmid was narrowed to 0.42 um and xnmid widened to 0.84 um, which moved the duty up more at ss than at tt or ff, and xpout sets the level at all three alike.

The drawn divider came out 0.5 point low, because qb carries about 6.5 fF of wiring and falls through the minimum-width stack (doc/notes/div16-layout.md). xn4 and xn5 of stage 4 were widened from 0.42 to 0.55 um for it, and xpout was then trimmed to 1.4 um on the extracted divider.

The wider devices of stage 4 leak more from its dynamic nodes, so the extracted divider was also run at ff, 125 C, 1.71 V with ck at 100 MHz through the tap buffer's sizes (scratch transient, four periods of div). div and div4 read 6.25 and 25.0 MHz. Lower input frequencies and the other crossings were not run.

The cost is delay. div now rises 714 ps after q3 at tt on the extracted divider, against 317 ps on the first schematic, and the loop model takes the divider delay from its own bench. The power at 800 MHz is 179 uW at tt (`signoff run signoff/div16.toml -j 1`).

## Results

The figures come from a scratch copy of benches/xor_pd_hold.sp in which fb is driven by the whole drawn div16, clocked at 800 MHz through a copy of the ring's tap buffer on vcore, with div4 on 6 fF. It was run with `signoff sim CONFIG xor_pd --corner C -j 1` on a scratch copy of signoff/xor_pd.toml that lists div16 as a drawn cell, so the detector, the receiver, the filter and the divider are all extracted. The duty is 50% plus fb_offset_mv over 10 vdda.

| corner | fb_offset_mv | duty of div (%) | hold_offset_signed_mv |
|---|---|---|---|
| tt | +1.040 | 50.058 | +3.74 |
| ss | +0.585 | 50.034 | +7.42 |
| ff | -0.380 | 49.980 | +0.06 |

With xpout at 1.12 um the same runs gave 49.953, 49.908 and 49.885% and held offsets of +1.47, +4.77 and -2.00 mV. Those offsets are smaller only because the low duty cancelled part of the detector's own offset, which does not track over corners, so the duty was centred instead. The detector alone, with fb from an exact 50% stage, reads +2.00, +5.89 and -0.05 mV (doc/notes/xor_pd-hold_offset.md).

benches/xor_pd_hold.sp still builds its stimulus from the output driver's former sizes (xpmid 0.84 um, xnmid 0.42 um, xpout 1.68 um), so it no longer copies div16's driver.
