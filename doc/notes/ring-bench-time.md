# Ring: band bench run time

The ring bench sweeps 64 bands at seven vctrl points at 50 steps a ring cycle, with clock_path (bias, ring, outdiv, outbuf) and div16 as in the loop. A first form with one transient per point (4 ns to settle and 12 cycles) took 14 s a point at tt, about 100 minutes a corner.

The per-step cost is set by outdiv. An 8 ns transient of the ring with one load at a time took 0.42 s with 10 fF on ck, 1.0 s with div16, 0.74 s with outbuf, 0.48 s with the bias block and 8.4 s with outdiv (ngspice, tt). The run with outdiv had 1841 circuit equations against 268 without it.

The bench now runs one transient a band and steps vctrl through the seven points inside it, with a window of at least three rising edges at each point. With the default sparse solver the tt corner took 26 minutes in signoff sim and ss took 24 minutes. The benches later moved to KLU to make the operating point converge in some mismatch samples at ff, and with KLU the tt corner took 8 minutes 52 seconds, inside the 10-minute aim. The short windows leave each point with little averaging, so adjacent Kvco segments differ by a few MHz/V from band to band.
