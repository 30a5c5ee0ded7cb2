# outdiv: drawn wiring stops the select path

The output divider is drawn by layout/outdiv.py as three bands stacked from the south edge, each a pfet row over an nfet row with its own vss rail at the bottom and vdda rail at the top. Every device is on its own diffusion. Source and drain nets run on metal2 tracks above the pfets and below the nfets, gate nets on two metal2 channels between the rows, and one metal3 link for each net joins its tracks in every band it reaches. The rails of the three bands are joined by metal3 straps at both sides of the cell.

| band | groups, west to east |
|---|---|
| south | first counter bit, clock buffer, divide by 1 gate, output nand, divide by 2 gate, meta0 and meta1 flops |
| middle | second counter bit and its count1 inverter, arm gate, window gate, load inverter, code latches, ready gate, meta inverters |
| north | divide by 4 gate, decode, sample0 and sample1 flops with their compare gates |

The pins are on metal3 at the south edge (ck at x = 12.35 um, out at 16.35 um, s0 at 21.95 um, s1 at 30.75 um). The outline is 37.35 x 56.61 um (2114 um2), and `signoff run signoff/outdiv.toml -j 1` passes DRC and LVS.

## Failure

The first drawing (117 x 24 um, one pfet row over one nfet row, devices 0.6 um apart) extracted 531 fF of wiring against the 10 fF of wire estimates in the schematic (`signoff extract signoff/outdiv.toml outdiv`). In a 60 ns transient of the extracted divider with outbuf (tt, ck from the tap buffer copy at 896 MHz), load never rose, so the code latches kept their power-up code 11 and out stayed low. The counter had slowed by a factor of about four against the schematic: toggle0 to count0 took 219 ps (44 ps in the schematic), count0 to toggle1 317 ps (88 ps) and toggle1 to count1 448 ps (132 ps). count1 then changed after count0 had fallen, so ready rose only at the end of the count 00 window.

A shorter floorplan does not remove the wiring. Every terminal reaches a metal2 track on a metal1 column, and the tracks lie 0.2 um apart, so most of the capacitance is to the rails, the wells and the neighbouring tracks. The three bands give 456 fF against 469 fF for the one-row drawing of attempt 3. The aim of about 150 fF needs shared diffusions and local wiring on li and metal1, which this drawing does not have.

## Attempts

Figures are from the extracted layout at tt unless stated. The transients were run on the extracted netlist (the select bench of `signoff sim signoff/outdiv.toml outdiv --corner tt -j 1`, or the same deck with the ss models on the tt extraction), except where a row names `signoff run`.

| attempt | change | result |
|---|---|---|
| 1 | load window and inverter next to the latches, one row | 863 fF of wiring, load never rises |
| 2 | second counter bit beside the first, select flops at the west end | 749 fF, count0 29 fF, count1 61 fF, load never rises |
| 3 | count0 driver 2.5/1.26 um, count1 driver 3/1.5 um, ready pull-ups 2 um, devices 0.4 um apart | 752 fF as first recorded, 469 fF (outdiv.wiring_fF) when its script was built and extracted again, count1 changes 0.18 ns before count0 falls, the select bench exits with an error at every corner |
| 4a | three bands of about 37 um | 447 fF, count0 16 fF, count1 39 fF, count1 still 0.13 ns before count0 falls, no select change reaches out |
| 4b | second counter bit drawn as the first (0.15 um devices), code latch pass gates 0.84/1.26 um, inverters 1.26/0.64 um | count1 0.83 ns before count0 falls, code0 now loaded, 16 runts at tt (shortest high 76 ps) |
| 4c | toggle0 pull-up 1.68 um, count0 driver back to 1.68/0.84 um | toggle0 reaches the window at ss, 24 runts at tt |
| 4d | window nand3 with 1.26 um nfets and a 1 um ck_b pfet | 16 runts at tt (shortest high 215 ps) |
| 4e | bands reordered so that the counter bits sit one over the other at the west end | 431 fF, 16 runts at tt (shortest high 278 ps) |
| 4f | window as a nor of ck and arm_b (nand of toggle0 and ready), so ck opens it through one gate | 456 fF. In `signoff run signoff/outdiv.toml -j 1`: 8 runts at tt (shortest high 416 ps), none at ff (569 ps), and at ss no select change reaches out |
| 4g | enable1 decoded from meta and held in a latch of its own | 16 runts at tt (361 ps), and at ss out stopped switching. Withdrawn |

The drawing and schematic are those of 4f, and select_runts is still not met at tt and ss. Every runt is a short high phase at the first or last ck cycle of divide by 1. The window opens after ck falls, and the codes pass the latches, the decode and enable1 on nodes of 12 to 30 fF (code1 30 fF, code0 24 fF, enable1 13 fF), so enable1 changes after ck has risen again. At ss, count0 rises late enough that arm_b is still low when ck falls, so a second, shorter window opens in count 01. It does no harm while meta is steady, but it is a hazard.

The change still needed is a drawing whose nodes carry a few fF each, so that the select path through the code latches and decode settles within the low half of ck. The counter alone now works on the drawn wiring.

## Bench

The bench once read a start level a little below ground at ff (-93 uV) as a failed find and stopped. It now treats only its own sentinel as a failure.

benches/outdiv_select.sp took 113 s (tt), 123 s (ss) and 117 s (ff) of ngspice analysis time a corner on the extracted divider of attempt 3, and 119 s of CPU at tt on the drawing of 4f (`signoff sim`), so it is at the two-minute aim. In the last `signoff run`, beside DRC and other work on the machine, the corners took 189 s (tt), 217 s (ss) and 176 s (ff) of wall time. On the schematic divider at tt it printed runt_pulses = 0 with 736 phases, min_high_ps = 567.1 and min_low_ps = 546.5 (`signoff sim signoff/outdiv.toml outdiv --corner tt -j 1 --schematic`, before the sizes of attempt 3). With the schematic of 4f at tt it prints runt_pulses = 0 with 734 phases, min_high_ps = 566.2 and min_low_ps = 545.1 (the same command). The schematic was not run at ss or ff.
