# Loop: agreement near the held window's low edge

## Design

The loop bench's second mode (`bash benches/loop.sh edge`, bench loop_edge, row model_agreement_low_edge) locks the loop a sixteenth of the held window above lo's assert level, in the band whose gain is least there. The window deck runs first and sets the target voltage.

The band is chosen from curves that the bench measures itself at run time, because benches share no results and the model bench's parameters are not there to read. Two band searches at the target (the search deck of the centre mode, run at that voltage) find the fastest code under 896 MHz and the slowest at or above 704 MHz. Every code between them, widened by one at each end because the searches read the ring unsettled, is read settled at lo's assert level, at the target and as far above the target, as the model bench settles its own sweeps. The bands whose frequency at the target lies in 704 to 896 MHz are the candidates, and the one with the least slope across the three points is taken. Its curve is then read as before, with the target as one of its points, and the reference is that point's frequency over 16. It always lies in 44 to 56 MHz, and the bench fails if it does not.

The divider delay is timed in the candidate nearest 800 MHz and not in the chosen band. The delay deck holds vctrl at vdda/2 and needs about 711 MHz there, which the slowest bands do not reach (band 32 at ss ran near 500 MHz and stopped the bench in that deck). The model bench times the delay in its band nearest 800 MHz as well.

The hold phase runs once on its own for 300 ns. The last divider rises in it give the divider's phase and period, and the reference's first rise is then placed so that the divider follows it by 0.725 of a reference period. With a 45% reference this is the phase at which the detector's average is vdda/2, where the filter stands when hold falls, so the loop starts on the slope that it locks on. The loop runs without outdiv and outbuf, which sit behind the ring's tap buffer and are most of the devices that switch.

## Failures

- The first run stopped with "no curve point at the edge target 0.457606 V". The target was inserted only when it lay more than 10 mV from both neighbouring standard points, and 3/8 of vdda lay 7.6 mV below it. Any standard point within 50 mV of the target is now dropped and the target taken in its place.
- The second run locked but `elkmodel step` found no column v(xtop.xlf.mid), because the loop's blocks were instantiated at the top level. They are now one subcircuit instance named xtop, so its nodes read as the whole top's.
- A model bench run stopped right after the serving bands with no message. `read -r -a` read the fine points from an awk line without a newline, returned non-zero at the end of input and ended the script under `set -e`. The awk programs that feed `read` now end their line.
- With band 32 fixed, the bench stopped at ss in the divider-delay measure ("6 edges in the window, fewer than four periods"), and at ff it locked with a 62.3 MHz reference, outside the range that the IP serves.
- With the band chosen by gain and the reference at 305 ns as before, the run at tt (band 31, 45.33 MHz) read step_error_pct = 63.1%. Both loops drove vctrl down to about 0.12 V, the detector's fold, and came back, the model about 0.1 us before the transistors. A lock point a sixteenth of the window above the low edge lies about 40 degrees from that fold (lock_phase_deg 303 against the fold at 342 to 360 degrees), and from an arbitrary divider phase the capture crossed it. Run in the model alone from other control voltages at the same divider phase, the capture crossed the fold every time, so the start phase and not the frequency step caused it. Band 32 had passed at 2.52% because its start phase happened to lie on the locking slope. The reference's first rise is now placed from the divider's phase, as described above.

## Figures

On the work tree of 2026-12-24 after commit 2fc55ee, with the ring, vwin, lpf, bias, xor_pd and ref_rx extracted and div16, outdiv and outbuf schematic, `signoff sim signoff/elkdroopclock.toml loop_edge --corner tt` chose band 31 of 15 candidates (37.4 MHz/V at the target, the slowest three bands all within 1.6 MHz/V of it). The target was 0.4551 V, the reference 45.339 MHz with its first rise at 313.35 ns, and the loop locked at 0.4654 V against the model's 0.4551 V. step_error_pct read 2.91% (limit 20%) in 25.0 CPU-minutes. The other corners and both crossings are recorded in doc/notes/crossings.md.
