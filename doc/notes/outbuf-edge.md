# outbuf: output edges into the clock tree

The row output_edge (100 ps or less) bounds the slower of the 20 to 80% rise and fall times at out into 100 fF.

## Bench

benches/outbuf_edge.sp drives outbuf from outdiv at divide-by-1 (s1 and s0 low). ck comes from an ideal 896 MHz pulse on vcore with 100 ps edges, through a copy of the ring's tap buffer (xtp1/xtn1 and xtp2/xtn2 with their sizes). The wire from outdiv to outbuf is estimated at 4 fF, and out is loaded by 100 fF. signoff/outbuf.toml lists outdiv as a cell with its schematic only, so the buffer is simulated extracted and the divider as schematic until its layout is listed there.

outdiv reaches divide-by-1 within 3 ns of the start. With its code latches started at 11, 01 or 10 by .ic, enable1 rose at 2.45 ns at ss (scratch runs, schematic). The bench runs 17 ns and reads everything after the first mid-rail crossing past 10 ns. It checks that the output period is that of ck within 20 ps, then measures four rises and four falls, each counted from a mid-rail crossing of the opposite sense so that both thresholds lie on the same edge. It prints the slower rise (rise_ps), the slower fall (fall_ps), the slower of the two (edge_max_ps) and the period (period_ps), and exits with an error when the transient, a measure or the period check fails.

The maximum step is 5 ps. At 2 ps the extracted buffer at ff gave 51.35 ps against 51.42 ps, for 33 s of CPU against 13 s in a 26 ns run (scratch runs of the signoff deck). In its present form a corner takes 7.4 to 8.8 s of CPU (ngspice alone, models included).

## Results

| corner | schematic, rise / fall (ps) | extracted outbuf, rise / fall (ps) | edge_max_ps, extracted |
|---|---|---|---|
| tt | 53.43 / 46.38 | 58.61 / 51.14 | 58.61 |
| ss | 63.05 / 60.57 | 69.61 / 70.16 | 70.16 |
| ff | 44.75 / 33.95 | 51.42 / 40.13 | 51.42 |

The extracted column is from `signoff run signoff/outbuf.toml -j 1`, with outdiv schematic. signoff reports the row as met on the schematic and fails it, because outdiv has no layout in the configuration yet. The schematic column is from `signoff sim signoff/outbuf.toml outbuf --corner CORNER --schematic -j 1`.

A scratch configuration that also listed outdiv's layout as it stood while it was being drawn gave 58.62, 70.21 and 51.44 ps at tt, ss and ff (`signoff sim` at each corner, both blocks extracted). The drawn divider moves the figure by under 0.1 ps. Mismatch was not simulated.
