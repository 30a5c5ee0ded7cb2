# Loop: model agreement at ss on the extracted ring

## Cause

The first whole run on the extracted ring (clean clone of commit a1fbeab) gave model_agreement 30.7% at ss, against 12.4% on the schematic. The band search at vdda/2 chose band 7, and the reference's first edge after hold happened to fall near the lock phase, so the transistors' vctrl moved only 76 mV from its start. The model settled 23 mV under the transistors, whose vctrl was still creeping up at 2 us (0.9238 V at 0.8 us, 0.9315 V at 1.9 us). The creep follows the clip legs' plates, which charge through their long switches in weak inversion at 125 C, while the loop bench's curve of the band gave each vctrl point only 40 ns after the first 300 ns. The small step makes the ratio large: the same 23 mV against the 717 mV step at tt would read 3%.

## Fix

The loop bench settles its band curve 200 ns a point, so the model's lock point sees more of the slow charge. The loop's start itself was not changed: a vctrl preset away from the centre is undone during hold, because the detector then passes the divider alone and the filter returns vctrl to vdda/2 within a few tens of nanoseconds.

The next whole run (clean clone of commit 32f5798, which also drew bank bits 0 to 2 larger) gave 5.61% at tt, 10.6% at ss and 8.80% at ff. At ss the band search again chose band 7, but the first reference edge fell at another phase and vctrl moved 173 mV, so that run does not separate the longer settling from the larger step. The model still misses the slow creep itself, as the pending row model_band_settling describes for the model bench.
