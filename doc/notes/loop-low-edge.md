# Loop: agreement near the held window's low edge

## Design

The loop bench's second mode (`bash benches/loop.sh edge`, bench loop_edge, row model_agreement_low_edge) locks band 32 at tt a sixteenth of the held window above lo's assert level, where the review's case read 30.3%. The window deck runs first, the target voltage is made a point of the band's curve, and the reference is that point's frequency over 16. The loop runs without outdiv and outbuf, which sit behind the ring's tap buffer and are most of the devices that switch, so a run takes about 5 CPU-minutes against about 9 for the whole top.

## Failures

- The first run stopped with "no curve point at the edge target 0.457606 V". The target was inserted only when it lay more than 10 mV from both neighbouring standard points, and 3/8 of vdda lay 7.6 mV below it. Any standard point within 50 mV of the target is now dropped and the target taken in its place.
- The second run locked but `elkmodel step` found no column v(xtop.xlf.mid), because the loop's blocks were instantiated at the top level. They are now one subcircuit instance named xtop, so its nodes read as the whole top's.
- A model bench run stopped right after the serving bands with no message. `read -r -a` read the fine points from an awk line without a newline, returned non-zero at the end of input and ended the script under `set -e`. The awk programs that feed `read` now end their line.

## Figures

In the clean-clone CI run of commit 1fc0cd7 the loop locked at 0.468 V with the reference at 44.60 MHz, the model settled at 0.458 V, and step_error_pct read 2.52% (limit 20%).
