# Flow: the div4 counter missed 270 MHz at the slow corner

## Failure

The first run of the control logic through the stock flow ended with a setup slack of -0.41 ns at the slow corner (ss, 100 C, 1.60 V, 5% derate, 0.2 ns setup uncertainty). The failing path ran from div4_counter.binary[0] to div4_counter.binary[9], and the total negative slack was 1.64 ns. The Gray counter therefore could not be clocked at the 270 MHz that div4 reaches while the search tries fast codes (design review, T10). The figures come from the flow's own final report on the routed design, which was not committed.

## Cause

The platform's adder map (ADDER_MAP_FILE) turns every adder in the RTL into sky130_fd_sc_hd__ha and fa cells before abc sees the logic. The counter's increment became a ripple of nine half adders, whose carry alone took 2.5 ns at the slow corner. Timing repair can only upsize these cells (it chose ha_4 throughout), and it cannot shorten the chain.

## Fix

flow/config.mk empties ADDER_MAP_FILE, so abc maps the increment itself and builds the carry as a tree of nand and nor gates. abc's delay target is set to the div4 period (ABC_CLOCK_PERIOD_IN_PS = 3700), because the stock value is the first period found in the SDC, 17.9, which abc would read as picoseconds. The RTL is unchanged.

## Results

With the fix the worst path into div4_counter.binary[9] arrives at 3.39 ns against 3.73 ns required, a slack of 0.34 ns at the slow corner, and the worst setup slack of the design is that path. The synthesised netlist grew from 9,978 to 10,549 um2 (1,075 cells). The flow bench (`signoff sim signoff/elkdroopclock.toml flow`, worktree commit b7aad7b) gives the same figures.
