# Ring: band bench run time

The ring bench sweeps 64 bands at seven vctrl points at 50 steps a ring cycle, with clock_path (bias, ring, outdiv, outbuf) and div16 as in the loop. A first form with one transient per point (4 ns to settle and 12 cycles) took 14 s a point at tt, about 100 minutes a corner.

The per-step cost is set by outdiv. An 8 ns transient of the ring with one load at a time took 0.42 s with 10 fF on ck, 1.0 s with div16, 0.74 s with outbuf, 0.48 s with the bias block and 8.4 s with outdiv (ngspice, tt). The run with outdiv had 1841 circuit equations against 268 without it.

The bench runs one transient a band and steps vctrl through the seven points inside it, with a window of at least three rising edges at each point. With the default sparse solver the tt corner took 26 minutes in signoff sim and ss took 24 minutes. With KLU the tt corner took 8 minutes 52 seconds.

## Slow ring

The first period estimate once ran band 0 at vdda/6 for 6 ns and took the time from the third to the sixth rising edge. At ss, -40 C, 1.71 V the first ring ran near 665 MHz, the window held too few edges and every figure was lost. The estimate now runs band 0 at 5/6 of vdda, its slowest point, for 20 ns and takes six periods after 5 ns, which holds enough edges down to about 550 MHz. A failed estimate writes no window file, so the post script stops with an error.

The period carried from one band to the next once came from two periods after the last vctrl step with 4% of room. With the present fine range a band's slowest point is up to 10% slower than its fastest, the measure ran past the end of the transient at ss and signoff voided the run. The carry now starts at the first rising edge after the last step and the next band gets 5% of room over that slowest period.

## Without the output path

Band 32 at tt ran at 734.27 MHz with outdiv and outbuf on ck, 734.20 MHz with outdiv held at code 11, and 734.19 MHz with neither, in 15.3, 11.8 and 4.8 s of CPU for 40 ns (scratch runs, schematic, with div16). Both blocks sit behind the ring's tap buffer, so the ring bench and the model bench's sweep now time the bias, ring and div16 alone (benches/ring_path.spice). The loop, droop and duty benches keep the whole clock_path.
