# Ring: shape of the fine tuning curve

## Failure

In the first ring every fine slice was a MIM capacitor on the ring node in series with one long LVT switch (W 1.65 um, L 2 um for 50 fF) whose gate was vctrl. The slice adds capacitance as the switch starts to conduct, so Kvco followed the switch's turn-on, which moves with temperature. In the ring bench (signoff sim, schematic) the bands that serve 704 to 896 MHz had Kvco between vdda/6 and 5 vdda/18 of 7.1 MHz/V at tt, 14.4 at ss and 3.5 at ff, and a lock point that drifts there has a bandwidth near 0.12 MHz.

## Legs tried

Each candidate leg was added alone to the ring (scratch runs with bias, ring and div16, 6.4% of each slice's capacitance in the leg, a band near 800 MHz at each corner) and its share of the frequency change was read in the four segments of the guarded window (1/4 to 3/4 of vdda in steps of 1/8). Two switch positions were tried. In a "step" leg the MIM sits on the ring node and the switch joins its far plate to the bit's plate, so the leg comes in over a narrow range of vctrl once the switch is fast enough for the ring. In a "clip" leg the switch sits on the ring node and the MIM hangs below it, so the far plate charges to vctrl less a threshold and the leg grows steadily once the switch conducts.

| leg | switch | where it adds capacitance |
|---|---|---|
| step, short | lvt, L 0.15 um | 3/8 to 1/2 of vdda at tt, 1/4 to 1/2 at ff, 3/8 to 5/8 at ss |
| step, long | lvt, L 4 um | below 3/8 at tt and ff, over the whole window at ss |
| step, regular | nfet_01v8, L 0.15 or 0.5 um | 3/8 to 3/4, later at ss than at ff |
| clip, short | lvt, L 0.15 um | from 1/2 up, nothing below |
| clip, long | lvt, L 0.5, 1, 2 or 4 um | from 1/4 or 3/8 up, steady; the channel of the longer switches adds to the leg |

No single leg holds the gain at all three corners. Over the three corners the clip legs are about 1.4 times as strong at ss as at ff, while the early step legs act mostly at ss, so the slow corner sets the top of the gain and the fast corner the fast-side fine range. A least-squares fit of the measured segments gave about 1.9 to 2.0% of fine range on each side at 62 MHz/V for a short step leg with a 2 um clip leg, and no pair or triple of the legs above reached 2.2%.

## Step and clip slices

Until the native clip legs replaced them (doc/notes/ring-native-legs.md), every slice (the base slice and those of bits 4 and 5) had a short step leg (1% of the slice's share of the node) and a 2 um clip leg (about 1.5% of it), whose capacitors and switch widths scaled with the bit. Bits 0 to 3 carried no slice, because their legs would have fallen under the smallest MIM (doc/notes/ring-bank-small-slices.md).

The ring bench figures at every corner and crossing are in doc/notes/ring-crossings.md. With that netlist the guarded fine range was at or just above 1.8% on the fast side at every corner, while the greatest Kvco in the guarded window stayed above 62 MHz/V at tt and ff in the bands centred above 896 MHz, which serve only through the slow end of their range. The least Kvco (near 1/4 of vdda) was 16 to 20 MHz/V, under the 30 to 38 MHz/V that would give a fine range of 1.8% at a constant gain. These were misses of the plan's budgets and are listed with the figures in doc/notes/ring-crossings.md.

## Step legs lengthened to 0.5 um

With the bank drawn 6% larger (doc/notes/ring-slow-end-ff.md), the model bench at tt put a lock point for 53.5 MHz in band 21 at vctrl 0.81 V, where the short step legs (0.15 um) switch in, and gave Kvco 76.6 MHz/V and bandwidth_max 4.02 MHz against the row's 4 MHz (`signoff sim`, schematic blocks). A scratch sweep of bands 20 to 22 at tt in steps of 75 mV showed the cause: between 0.75 and 0.83 V the 0.15 um legs gave 73 MHz/V, while lengths of 0.35 and 0.5 um spread the same change over about 0.3 V and peaked near 55 MHz/V. The fine range across the guarded window stayed within 0.1% at tt, ss and ff, but more of it moved above vdda/2, so the least range on the fast side fell from about 1.8 to 1.65% (ring-crossings.md). Every step leg was then 0.5 um long, and bandwidth_max at tt was 3.49 MHz in the clean-clone CI run of commit 0993be8.

## Low leg on the base slice

On the extracted ring the fast side stays short because little capacitance comes in between 1/4 and 3/8 of vdda, while the clip legs set the peak Kvco between 5/8 and 3/4 of vdda in the fastest serving bands. A third leg was tried on a scratch copy of the extracted netlist, with the wiring as extracted and the new leg's own wiring not modelled. Each node's base slice got a step leg of a 1.5 by 1.5 um MIM and an LVT switch of W 4.5 um and L 0.5 um to vss, and the base clip leg was trimmed to 90% (MIM 1.514 um, switch W 2.196 um). The wide switch follows the ring with little overdrive, so the leg comes in just above its threshold (about 0.53 V at tt). It adds its capacitance between 1/4 and 3/8 of vdda at tt and ff and spreads up to vdda/2 at ss.

The figures below come from `signoff sim` of the ring bench at each corner on the drawn and on the scratch netlist (worktree commit 6fe2881, extracted). The drawn figures repeat those of the clean-clone run of commit 32f5798.

| figure | tt, drawn | tt, low leg | ss, drawn | ss, low leg | ff, drawn | ff, low leg |
|---|---|---|---|---|---|---|
| least guarded fine range (%), 1.8 min | 1.54 | 1.87 | 1.62 | 2.17 | 1.57 | 1.77 |
| greatest guarded Kvco (MHz/V), 62 max | 63.2 | 61.9 | 55.3 | 58.5 | 61.5 | 59.9 |
| largest serving step (%), 2.5 max | 1.86 | 1.85 | 2.57 | 2.58 | 1.37 | 1.31 |
| least band overlap (MHz), 15 min | 18.8 | 18.4 | 9.8 | 10.3 | 30.6 | 30.8 |
| f_low (MHz), 704 max | 480.2 | 478.8 | 343.5 | 342.2 | 677.0 | 676.0 |
| f_high (MHz), 896 min | 1301.6 | 1295.3 | 969.9 | 964.8 | 1746.8 | 1739.0 |

At the crossings the least overlap rose from 15.5 to 16.1 MHz (ss, -40 C, 1.71 V) and from 15.1 to 15.8 MHz (ff, 125 C, 1.71 V), and f_high fell from 1075.0 to 1069.6 MHz and from 1272.6 to 1267.2 MHz. The overlap at tt fell by 0.3 MHz between bands 62 and 63. At ff band 36 now serves, with 59.9 MHz/V.

The ring bench reads each point from about three periods at 50 steps a cycle, and single periods there scatter by about 0.2%. A band's fine range therefore reads up to about 0.1% off and its Kvco up to about 2 MHz/V off. Scratch runs of the bench's stimulus on the limiting bands at 200 steps a cycle gave the following.

| figure | tt, drawn | tt, low leg | ss, drawn | ss, low leg | ff, drawn | ff, low leg |
|---|---|---|---|---|---|---|
| least guarded fine range (%) | 1.55 | 1.92 | 1.61 | 2.22 | 1.67 | 1.86 |
| greatest guarded Kvco (MHz/V) | 63.8 | 59.7 | 55.6 | 59.6 | 62.7 | 60.3 |

The low leg thus meets both budgets at all three corners at the finer step, but with about 0.06% of fine range (ff, band 63) and 1.7 MHz/V (ss, band 1) to spare, which the bench's scatter exceeds. In the bench the slowest band at ff read 1.77%. A larger base leg would not buy margin, because at ss it already spreads into the next segment and takes band 1 to 59.6 MHz/V. Legs of the same kind on the bit 4 and bit 5 plates load their plate through the switch's gate where the bit is off, which raises Kvco in the fast bands. A second step leg on bit 4 (1 by 1 um MIM, W 0.42 um, L 0.5 um) raised the least range at ff to 2.03% but took band 16 at tt to 61.0 MHz/V, and a W 0.84 um version with a smaller base leg gave 1.94% against 61.7 MHz/V in band 36 at ff (200 steps a cycle). Every lvt leg that adds fast-side range in the slow bands also raises a peak in the fast bands toward 62 MHz/V. With those legs the shape of the curve leaves no room for both budgets once the bench's scatter is counted.

## Low leg drawn, not taken

The low leg was then drawn without the clip trim, left of each base MIM (switch in two fingers of 2.25 um, gate on the vctrl line, sources up to the base slice's vss plate wire, MIM below the vctrl line on the node's m4 spine). DRC and LVS of signoff/ring.toml stayed clean. The figures below come from `signoff sim` of the ring and model benches at commit 7ee2050 on the extracted ring, later reverted.

| figure | tt | ss | ff |
|---|---|---|---|
| least guarded fine range (%), 1.8 min | 1.93 | 2.24 | 1.83 |
| greatest guarded Kvco (MHz/V), 62 max | 61.7 | 60.0 | 62.6 |
| largest serving step (%), 2.5 max | 1.83 | 2.55 | 1.35 |
| least band overlap (MHz), 15 min | 19.6 | 11.0 | 32.2 |
| bandwidth, least and greatest (MHz), model | 1.70, 3.07 | 1.81, 2.84 | 2.41, 4.10 |
| phase margin (deg), model | 53.1 | 48.5 | 51.1 |
| droop slips, model | 0 | 0 | 0 |

The model bench at ff missed bandwidth_max with 4.10 MHz (row limit 4) at a lock point in band 43 at 1.028 V, where the model's band table gave 74.8 MHz/V. The ring bench reads the same band at 49.9 MHz/V between 0.945 and 1.18 V, against 69 MHz/V in the model's table, whose 64-band sweep reads each point before the plates behind the legs have settled (signoff/pending, model_band_settling). The miss therefore lies in the model's sweep rather than the ring, but a row that the model bench misses cannot be taken, so the low leg was reverted and stays an attempt until the sweep settles.
