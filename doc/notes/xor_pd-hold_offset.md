# xor_pd: control voltage with hold high

With hold high the reference gate holds a low, so out follows fb and the lpf settles at vdda times the duty of out. The row (hold_offset, 10 mV or less) bounds the distance of that average from vdda/2, because the band search counts at this control voltage.

## Bench

benches/xor_pd_hold.sp drives fb from the whole drawn div16, clocked at 800 MHz through a copy of the ring's tap buffer (its four devices on vcore) from an ideal pulse. ref comes from the drawn ref_rx, driven by a 50 MHz pad pulse with 1 ns edges through 50 ohm, and out is loaded by the drawn lpf with estimated top-level wires. signoff/xor_pd.toml lists the three neighbours as cells with their layouts, so the detector and its neighbours are simulated extracted. The filter starts at vdda/2 and runs 300 ns, and vctrl is then averaged over two blocks of five whole 20 ns cycles. The bench prints the distance (hold_offset_mv), the signed offset (hold_offset_signed_mv), the difference between the two blocks (hold_drift_mv) and the offset of fb alone (fb_offset_mv). The deck exits with an error when a measure fails. The three corners took 179 s of spec time in all.

Until div16 was drawn the bench drove fb through two kit inverters sized like div16's output stage, from a stimulus with exactly 10 ns high time, because the schematic divider's own duty was off (below). The results table keeps the figures of that form.

vwin on vctrl was tried as extra load at tt (schematic). It moved the figure from 1.3408 to 1.3402 mV and took the run from 21 to 54 s, so it was left out. Its gates draw no DC current from vctrl.

## Results

| corner | schematic (mV) | extracted detector, schematic neighbours (mV) | extracted detector and neighbours (mV) | fb alone (mV) |
|---|---|---|---|---|
| tt | +1.34 | +1.61 | +2.00 | -0.20 |
| ss | +3.96 | +5.44 | +5.89 | -0.45 |
| ff | -0.02 | -0.37 | -0.05 | -0.11 |

The last two columns are from `signoff run signoff/xor_pd.toml` (SIGNOFF PASS), with the present bench and with its previous form, which pulled ref_rx and lpf in by including their schematics. The schematic figures are from `signoff sim signoff/xor_pd.toml xor_pd --schematic` at each corner with the previous form. The drawn neighbours move the figure by +0.32 to +0.45 mV at every corner, which the runs do not split between the receiver and the filter. The extracted detector with schematic neighbours was also run once at the crossings with `signoff sim`, giving -0.20 mV at ss, -40 C, 1.71 V and +4.18 mV at ff, 125 C, 1.71 V.

Offsets well under a millivolt are real here, so the bench lists hold_offset_mv in as_printed. Without it the run at ss, -40 C was refused as a figure that seemed to lack its unit's prefix.

## Duty of div16

The same bench was first run with fb from the whole div16 (spice/div16.spice), clocked at 800 MHz through the ring's tap buffer sizes on vcore. On the schematic detector it gave +12.1 mV at tt, +16.2 mV at ss and +8.8 mV at ff, so the row would fail at tt and ss.

Nearly all of it is the duty of div16's output, not the detector. At tt fb alone averaged 10.9 mV above vdda/2, a high time of 10.124 ns in 20 ns. The last toggle stage (div16_stage, 0.3 um devices) switches q4 high 222 ps after q3 rises, but low 345 ps after it, and its output inverters add only 97 ps rising and 92 ps falling. The detector cannot cancel this without a built-in skew that would not track over corners, so the schematic of xor_pd is unchanged and the row's bench takes the output stage alone. The offset at the loop level stays until the rise and fall delays of div16's last stage are balanced.

The last stage was then resized (doc/notes/div16-duty.md), and div's duty lies within 0.06 point of 50% at every corner on the drawn divider. With fb from the whole drawn divider, `signoff run signoff/xor_pd.toml -j 2` gave SIGNOFF PASS with these figures.

| corner | extracted detector, neighbours and div16 (mV) | fb alone (mV) |
|---|---|---|
| tt | +3.74 | +1.04 |
| ss | +7.42 | +0.59 |
| ff | +0.06 | -0.38 |

The figure less fb alone is +2.70, +6.84 and +0.44 mV, against +2.00, +5.89 and -0.05 mV in the stimulus form. These runs do not show how much of that difference comes from the divider's edges and how much from the detector.
