# outdiv: simulation cost of the select logic

The first outdiv kept its select synchroniser, history, code and counter in ten static transmission-gate flip-flops with clocked keepers, and gated its outputs through three latches. All 310 transistors were clocked by ck. A scratch transient of outdiv alone (tt, 200 ns, ck at 800 MHz from a pulse source with 50 ps edges behind 200 ohm, 25 ps maximum step) needed 47 s of analysis time.

The counter bits are now TSPC toggle stages, and the second one is clocked by count0. Four TSPC flops clocked by count1 sample s0 and s1 once every four ck cycles. Two pass-gate XOR gates compare the last two samples, and two static latches take the pair from meta while ck is low in count 00 and both samples agree. The decode is folded into the divided-path gates. The divide-by-1 gate and the output NAND keep their sizes. The block now has 130 transistors. The same 200 ns transient took 17.5 s against 54.0 s for the first block when both ran at the same time, and 26.0 s against 60.6 s in a second pair under heavier machine load. Both blocks took about 38,000 iterations, so the saving comes from the device count alone.

A first version of the new block opened the latches from clk through a five-input NOR. The outdiv bench at ss, -40 C, 1.71 V printed min_high_ps = 545.7 against 562.9 for the first block. The short phase was the first divide-by-1 pulse after code 11, because enable1 rose only 18 ps before ck. The window then became a NAND3 of ck_b, toggle0 and a ready signal that settles a cycle ahead. In the same run enable1 settles 210 ps before ck rises, and min_high_ps is 562.8. For the drawn wiring the NAND3 was later replaced by a NOR of ck and arm_b (the NAND of toggle0 and ready), as doc/notes/outdiv-layout.md describes. The figures in this note were not measured again after that change.

A new pair now reaches the output 8 to 11.5 ck cycles after a single select bit changes, and up to 4 cycles later when one sample falls between two skewed bits. The swap window of the outdiv bench therefore starts at 295 ns.

The figures below come from scratch runs of the same decks on both blocks, with the corner models loaded directly.

| run | first block | now |
|---|---|---|
| outdiv bench, min_pulse_ps (tt, ss, ff) | 546.5, 544.3, 552.1 | 546.4, 544.4, 552.4 |
| outdiv bench, swap_min_period_ps (tt, ss, ff) | 2229.4, 2229.0, 2228.3 | 2225.6, 2223.8, 2227.5 |
| outdiv bench, min_pulse_ps (ss at -40 C, ff at 125 C and 1.71 V) | 550.7, 543.7 | 550.8, 544.2 |
| duty change from ck to clk_out, divide-by-1 at 896 MHz (tt, ss, ff) | +0.55, +0.97, +0.06% | +0.54, +0.94, +0.04% |
| vdda power of outdiv at 800 MHz, tt (divide-by-1, code 11) | 0.29, 0.25 mW | 0.16, 0.11 mW |

The swap periods differ by the time grid only. Consecutive divide-by-2 periods alternate by a few picoseconds around 2232 ps in both blocks. The duty figures come from a scratch transient of outdiv and outbuf into 100 fF, with ck from a two-inverter buffer on vcore (2.5 um PMOS, 1 um NMOS). The change depends on the ck edges. At ss it was +0.36% with a buffer of 1.26 and 0.64 um and +1.0% with one of 5 and 2 um, within 0.03% between the two blocks.

Code 11 holds the output low at 2.2 GHz at tt and ff, from power-up and after a return from code 01. At ss the load window closes above about 2 GHz. At 2.2 GHz the load pulse was 90 ps wide and the power-up code stayed in the latches, while 1.8 GHz was held correctly. Band 0 of the ring is near 1.1 GHz at ss. The flops hold their nodes with ck at 300 MHz (ss at 125 C, and ff at 125 C with 1.71 V) and at 150 MHz (ff at 125 C with 1.71 V). At these rates the outdiv bench, with its select times scaled to the slower clock, gave the same sequence of divide ratios as at 896 MHz.
