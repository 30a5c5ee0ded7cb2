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

## Present slices

Every slice (the base slice and those of bits 4 and 5) has a short step leg (1% of the slice's share of the node) and a 2 um clip leg (about 1.5% of it), whose capacitors and switch widths scale with the bit. Bits 0 to 3 carry no slice, because their legs would fall under the smallest MIM (doc/notes/ring-bank-small-slices.md).

The ring bench figures at every corner and crossing are in doc/notes/ring-crossings.md. With the present netlist the guarded fine range is at or just above 1.8% on the fast side at every corner, while the greatest Kvco in the guarded window stays above 62 MHz/V at tt and ff in the bands centred above 896 MHz, which serve only through the slow end of their range. The least Kvco (near 1/4 of vdda) is 16 to 20 MHz/V, under the 30 to 38 MHz/V that would give a fine range of 1.8% at a constant gain. These are misses of the plan's budgets and are listed with the figures in doc/notes/ring-crossings.md.

## Step legs lengthened to 0.5 um

With the bank drawn 6% larger (doc/notes/ring-slow-end-ff.md), the model bench at tt put a lock point for 53.5 MHz in band 21 at vctrl 0.81 V, where the short step legs (0.15 um) switch in, and gave Kvco 76.6 MHz/V and bandwidth_max 4.02 MHz against the row's 4 MHz (`signoff sim`, schematic blocks). A scratch sweep of bands 20 to 22 at tt in steps of 75 mV showed the cause: between 0.75 and 0.83 V the 0.15 um legs gave 73 MHz/V, while lengths of 0.35 and 0.5 um spread the same change over about 0.3 V and peaked near 55 MHz/V. The fine range across the guarded window stayed within 0.1% at tt, ss and ff, but more of it moved above vdda/2, so the least range on the fast side fell from about 1.8 to 1.65% (ring-crossings.md). Every step leg is now 0.5 um long, and bandwidth_max at tt is 3.49 MHz in the clean-clone CI run of commit 0993be8.
