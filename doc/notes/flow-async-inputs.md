# Flow: lo and hi were left unconstrained

## Failure

The first SDC bounded the asynchronous inputs (lo, hi, rst_n, pg and en) with `set_max_delay -ignore_clock_latency -from` the ports alone. On the routed design, check_setup listed window_sync.first[0] and window_sync.first[1] as unconstrained endpoints and five inputs without an input delay, so the paths from lo and hi into their synchronisers had no bound at all. ring_en was also reported without an output delay.

## Cause

OpenSTA starts a path only at a port that has an arrival. A port with no input delay has none, so an exception that names it as a start point matches no path, and no error is given.

## Fix

The asynchronous inputs get an input delay of 0 on clk_ref and ring_en an output delay of 0 on clk_ref. Each keeps its 3.0 ns bound with `-ignore_clock_latency`, and a `set_false_path -hold` removes the hold and removal checks that the nominal clock would add.

## Results

check_setup is clean on the routed design, and the lo path reaches window_sync.first[0] 2.36 ns inside its bound at the worst corner (scratch OpenROAD session on the flow's final database and parasitics).
