# Model: band sweep in parts

## Failure

The model bench's band sweep was split into four ngspice runs of 16 bands each, side by side, to bring the bench at ff inside its time. At ss the part that starts at band 48 lost every figure: its first period estimate, which waits 5 ns and then takes six periods in a 20 ns transient, found no eighth rising edge in a ring near 400 MHz, and ngspice reported the measure out of interval (model bench at ss, `signoff sim`, schematic).

## Fix

The first estimate now runs 40 ns, which holds eight periods after 5 ns down to 280 MHz, below the slowest band at ss. Later the sweep also dropped outdiv and outbuf from its circuit (benches/ring_path.spice), which made each band about three times cheaper, and the four parts were kept so that the bench stays well inside its budget when CI runs every bench at once.

## Parts one at a time

In CI every configuration now gets a share of the cores (doc/notes/ci-time.md), and the four parts side by side would run past it. A first form swept every band in one run there (MODEL_SWEEP_PARTS=1, clean-clone CI run of commit f322fd9). Each band's windows, and the time step of its run, are sized from the periods that the band before it read, so in one run the first band of each former part took its sizes from its neighbour and not from a fresh estimate. The readings moved within their scatter and the least bandwidth with them: 1.780 against 1.750 MHz at tt, 1.481 against 1.480 at ss, 1.599 against 1.656 at ff, 1.272 against 1.292 at ff, 125 C, 1.912 against 1.894 at ss, -40 C, the lock time at ss 9.77 against 9.71 us, and random jitter by 0.2% or less, against the clean-clone CI run of commit 4902217. The greatest bandwidth and the phase margins did not move, and every row held.

So the parts stay four whatever runs at once, and MODEL_SWEEP_JOBS sets how many run at once at most, four unless set. The bench itself now starts a part only while a core is idle (doc/notes/ci-time.md), and `make signoff` no longer sets MODEL_SWEEP_JOBS. A bench's figures then do not depend on the cores it is given: at tt the four parts run one at a time wrote the same params.txt and cases.txt, byte for byte, as the four side by side (benches/model.sh run at tt both ways, on the netlist of commit e3e02c9), in 1162 s of CPU and 19.4 minutes beside one other run, against 1709 s and 9.7 minutes beside seven benches.
