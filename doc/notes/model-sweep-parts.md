# Model: band sweep in parts

## Failure

The model bench's band sweep was split into four ngspice runs of 16 bands each, side by side, to bring the bench at ff inside its time. At ss the part that starts at band 48 lost every figure: its first period estimate, which waits 5 ns and then takes six periods in a 20 ns transient, found no eighth rising edge in a ring near 400 MHz, and ngspice reported the measure out of interval (model bench at ss, `signoff sim`, schematic).

## Fix

The first estimate now runs 40 ns, which holds eight periods after 5 ns down to 280 MHz, below the slowest band at ss. Later the sweep also dropped outdiv and outbuf from its circuit (benches/ring_path.spice), which made each band about three times cheaper, and the four parts were kept so that the bench stays well inside its budget when CI runs every bench at once.

The number of parts is MODEL_SWEEP_PARTS, four unless set. `make signoff` sets one, because there the other benches already fill the cores, and runs beyond the core count only made each run slower (doc/notes/ci-time.md); with one part a point takes about its CPU time of 25 to 30 minutes, inside the bench's time-out.
