# Ring: creep of the off bank plates

Each bank bit puts a MIM from every ring node to a plate (n1_bK, n2_bK and n3_bK for bit K) and an nfet_01v8 switch from that plate to vss. With the bit set, the switch holds the plate at vss. With the bit clear, the plate floats. It follows its node through the MIM with about 0.85 to 0.93 of the node's swing, depending on the bit and on whether the ring is extracted, and only the off switch ties it to vss. The ring sees the plate's junction capacitance in series with the MIM, so the level at which the plate floats moves the frequency of every band that has bits clear.

The figures below come from scratch transients of ring_path (bias and ring) with div16 on the extracted ring, with the model bench's headers and cells from the clean-clone CI run of commit 2b28398. They use a 25 ps step, trap, and the benches' gmin of 100 pS and rshunt of 1 Tohm, and each frequency is the mean over 32 periods (two div16 cycles) unless a row says otherwise. They are called scratch runs below.

## Level of an off plate

At the plate's low, the switch's drain sits below its source and gate. The channel then conducts from vss into the plate in weak inversion, as if its gate were driven by the plate's depth under vss. The drain junction conducts less (at -0.3 V on the bit 5 switch, 47 nA in the channel against 0.09 nA in the junction at tt, and 0.64 uA against 0.10 uA at ss, 125 C, in DC runs with the kit's models). At the plate's high, the same channel leaks the other way with its subthreshold current at a gate-source voltage of 0 and 1.3 to 1.6 V across it. Both currents are weak-inversion currents of one device, so they scale alike with corner and temperature. The plate's low settles where they balance over a cycle, at -0.085 to -0.099 V in every case tried.

The level was found by balancing the switch's DC current over the plate's waveform taken from a transient. The same calculation integrated in time, with the benches' shunts, follows a 10 us transient at tt (band 14, vctrl 0.9 V, 50 ps step) to within 1 mV. The n2_b5 plate read -0.313, -0.295, -0.272 and -0.255 V at 1, 2, 5 and 10 us, and the calculation gave -0.312, -0.295, -0.272 and -0.255 V.

| corner | steady low level, device currents (V) | with the benches' gmin and rshunt, bit 5 and bit 0 (V) |
|---|---|---|
| tt, 27 C, 1.8 V | -0.087 to -0.093 | -0.184, -0.264 |
| ss, 125 C, 1.71 V | -0.094 to -0.099 | -0.103, -0.157 |
| ff, -40 C, 1.89 V | -0.089 to -0.094 | -0.265, -0.321 |
| ff, 125 C, 1.71 V | -0.095 to -0.099 | -0.104, -0.155 |
| ss, -40 C, 1.71 V | -0.085 to -0.088 | -0.281, -0.346 |

The ranges cover bands 0, 2, 6, 12, 16, 23, 32, 40, 49 and 60, every bit and the three nodes. At tt in band 23 the level is -0.088 V with vctrl at vdda/6 and -0.090 V at 5/6 of vdda, and -0.087 V with vcore at 1.71 V against -0.093 V at 1.89 V.

The benches' gmin puts 100 pS across the switch's drain junction. That is about 130 pA at the plate's high, against 1.8 pA of the switch's own leakage for bit 5 at tt and 3 fA at ff, -40 C, and it does not scale with the bit. A transient run for long enough would therefore settle at the levels in the last column, which are not those of the chip.

The approach is slow. The switch's current falls tenfold for every 45 to 60 mV that the low rises, so each such step takes ten times as long as the one before. The table gives the calculated low of the bit 5 plate with device currents alone, from -0.44 V (where the operating point leaves the plates on n2, see below) and from 0 V (where it leaves those on n1 and n3).

| corner | from -0.44 V, after 1 us, 10 us, 100 us, 1 ms, 10 ms, 1 s (V) | from 0 V |
|---|---|---|
| tt, 27 C | -0.314, -0.257, -0.201, -0.146, -0.102, -0.093 | -0.025 after 10 ms, -0.093 after 0.1 s |
| ss, 125 C | -0.231, -0.151, -0.101, -0.100, -0.099, -0.099 | -0.080 after 0.1 ms, -0.099 after 1 ms |
| ff, -40 C | -0.356, -0.313, -0.272, -0.232, -0.194, -0.122 | -0.004 after 1 s |
| ff, 125 C | -0.217, -0.148, -0.101, -0.099, -0.099, -0.098 | -0.068 after 0.1 ms, -0.099 after 1 ms |
| ss, -40 C | -0.390, -0.342, -0.295, -0.247, -0.202, -0.115 | -0.006 after 1 s |

## Failure in the benches

The frequency rises with the plates' low by 2 to 35 ppm per mV (tt serving bands 8 to 14, ss at 125 C 16 to 22, ff at -40 C 2 to 9, band 0 19 to 35), mostly through the drain junction's capacitance. Below about -0.3 V the channel's conduction at the low adds load as well.

The model and loop benches start the ring from the operating point with n1 and n3 at 0 and n2 at vcore, so every plate starts at vss. The plates on n1 and n3 then sit at 0 V at their low, above their level, and leave it only over milliseconds. Those on n2 are driven to about -1.5 V by the node's first fall and pulled back to about -0.44 V within the first cycle by their switch, then creep up. The table compares such runs with the long-run value, which is the same band with every off plate started at its own level from the first table (device currents).

| corner, band | long run (MHz) | from the operating point, after 30 ns, 100 ns, 500 ns, 1.9 us | started at the plates' level, 30 to 85 ns | simulator's own end state |
|---|---|---|---|---|
| tt, 16 | 896.31 | -0.091, -0.073, -0.046, -0.027% | -0.002 to -0.001% | -0.139% |
| tt, 23 | 797.81 | -0.060, -0.050, -0.028, -0.017% | -0.002% | -0.091% |
| tt, 32 | 697.46 | -0.048, -0.039, -0.025, -0.015% | -0.001 to 0.000% | -0.084% |
| ss, 125 C, 2 | 876.97 | -0.113, -0.064, +0.004, +0.052% | -0.003 to -0.001% | -0.026% |
| ss, 125 C, 6 | 798.72 | -0.090, -0.053, +0.006, +0.046% | +0.001 to +0.005% | -0.017% |
| ss, 125 C, 12 | 704.77 | -0.068, -0.039, +0.006, +0.038% | +0.005 to +0.006% | -0.014% |
| ff, -40 C, 40 | 883.20 | -0.033, -0.027, -0.021, -0.017% | 0.000 to +0.007% | -0.079% |
| ff, -40 C, 49 | 798.00 | -0.017, -0.014, -0.011, -0.009% | +0.002% | -0.045% |
| ff, -40 C, 60 | 715.60 | -0.008, -0.000, -0.001, -0.006% | -0.002 to +0.002% | -0.012% |

All rows are at vctrl of vdda/2. The runs from the operating point last 2 us and the others 300 ns. At ss the runs from the operating point pass the long-run value, because the plates on n2 have risen while those on n1 and n3 are still at 0 V. The last column is the band with its plates at the levels that the benches' shunts would give after one to ten milliseconds.

## Start that removes it

The benches need the ring to start with its plates at their level. The start tested holds n1 and n3 at 0 and n2 at 0.3 V, every plate at L and the plates on n2 at L + 0.27 V, with L = -0.098 V - 0.13 mV/K (T - 27 C). This is -0.089 V at -40 C, -0.098 V at 27 C and -0.111 V at 125 C.

n2 starts at 0.3 V rather than at vcore, because a plate on n2 must start higher by its share of the node's swing. From vcore the share would have to be right to within about 1%, and it differs by bit and between the schematic and the extracted ring (0.85 and 0.93 for bit 0). From 0.3 V a share 0.05 off moves the plates on n2 by 15 mV. The ring still starts off balance and runs its first period like the start at vcore. The temperature term is there because the level a start must give moves from -0.08 to -0.10 V at -40 C to -0.11 V at 125 C, as the steady level falls and the node's low rises when hot. Plates of set bits are held too. They reach vss through their switch within picoseconds, and in scratch runs at tt, ss and ff this changed the band by less than 0.003%.

| case (scratch runs, vctrl vdda/2 unless given) | error at 30, 60 and 85 ns |
|---|---|
| tt, ss at 125 C and ff at -40 C, the nine bands of the table above | -0.003 to +0.007% |
| band 0, ff, 125 C, 1.71 V | +0.006 to +0.011% |
| band 0, ss, -40 C, 1.71 V | -0.028 to -0.026% |
| band 0, schematic ring, tt, ss at 125 C and ff at -40 C | -0.019 to +0.001% |
| band 0, vctrl vdda/6, tt, ss at 125 C and ff at -40 C | -0.017 to +0.019% |

Band 0 has every bit clear and is the most sensitive. On the schematic ring at ff, -40 C it runs at 2.15 GHz, 19 steps a period, and reads up to 0.02% apart from one window to the next.

The start costs no CPU time. The nine 2 us runs took 1087 s from the operating point and 1076 s with the plates started near their level (an earlier form of the start, with n2 at vcore). The model bench's settled sweep of bands 22 to 24 at tt (deck written by settled_sweep_deck, points at vdda/6, vdda/2 and 5/6 of vdda) took 27.2 and 26.5 s as committed and 26.4 and 24.7 s with the start, and with the start it read 797.834 MHz in band 23 at vdda/2 against 797.391 MHz as committed and 797.815 MHz for the long run. Within a run the benches' shunts pull the started plates toward their own level, which moved the nine bands by at most 0.006% over 2 us in those runs.

### Loop bench

The loop bench starts at vdda/2 and then moves vctrl. A step of vctrl leaves the off plates' low where it is, because at the node's low the clip leg's island is at vss as well, so the plate's charge alone sets its low. In scratch runs at tt in band 23, vctrl stepped at 150 ns from vdda/2 to 5/6 and to 1/6 of vdda gave 773.849 and 823.484 MHz, against 773.827 and 823.519 MHz for runs started at those points. The same start therefore suits the loop, wherever it locks.

`signoff sim signoff/elkdroopclock.toml loop --corner tt` on commit 83c6c5b (extracted ring, the other blocks schematic), as committed and with the start in both its band sweep and its loop, gave the following.

| figure | as committed | with the start |
|---|---|---|
| model_agreement | 2.25% | 1.83% |
| step_final_vctrl_v (transistors) | 0.8419 V | 0.8452 V |
| step_model_final_vctrl_v | 0.8374 V | 0.8418 V |
| phase_spread_deg | 0.061 | 0.0026 |
| spur_50_dbc | -53.6 | -43.9 |
| spur_100_dbc | -50.5 | -54.0 |
| power_mw | 6.2988 | 6.2986 |
| user CPU | 576 s | 611 s |

The two runs went side by side on a shared machine, so the CPU times differ by no more than such runs do. The 50 MHz spur moved by about 10 dB while the 50 MHz ripple on vctrl stayed at 5.13 and 5.11 mV. Over other windows of the same runs the figure reads -48.1 to -53.6 dBc as committed and -43.8 to -47.2 dBc with the start, so it moves by up to 5 dB with the window in both. In a later run the spread came from the first part of the window, where the loop is still settling (doc/notes/meas-spur.md).

At commit 83c6c5b the loop bench's own band curve read each point over one period; it now reads at least eight. At tt in band 23 single periods vary by about 0.1% with div16's state, which is as large as the creep, so that curve does not show the start's effect point by point.

## Effect on the design

The plates' level shifts a band's curve without changing its slope. From the operating point against started plates, band 23 at tt read 41.36 against 41.40 MHz/V between vdda/6 and 5/6 of vdda, band 6 at ss, 125 C 43.61 against 43.68 MHz/V and band 49 at ff, -40 C 38.29 against 38.32 MHz/V. The fast end of the range (band 0 at vdda/6) reads 0.14%, 0.11% and 0.12% lower from the operating point at tt, ss and ff (1283.93 against 1285.73 MHz at tt).

In the chip the plates reach their level only slowly after a bit is cleared. A plate is left at vss wherever its node is at that moment, so its low starts anywhere from 0 to about -1.5 V, and a low under about -0.4 V is pulled up to there by the switch within a cycle. In scratch runs at tt from band 15 to band 16 at 150 ns, the plates of bits 0 to 3 landed at -0.40 to -0.42 V on n1 and n2 and at -0.05 to -0.07 V on n3, and the frequency was 0.103% under the band started at its plates' level 50 ns after the change and 0.063% under it 1.75 us after. At ss, 125 C from band 7 to band 8 the figures were 0.075% and 0.041%, and at ff, -40 C from band 47 to band 48 they were 0.063% and 0.038%. By the calculation above, the rest of the recovery takes about 0.1 ms at 125 C, about 10 ms at tt and more than a second at -40 C. The loop follows it with vctrl, which moves by the frequency error over the gain (0.1% is about 20 mV at 41 MHz/V in band 23 at tt).

## Still open

The model and loop benches as committed still start from the operating point. The ring, ring_ends, droop and duty benches start the ring from the same operating point and read within the first tens of nanoseconds, so the ring bench reads bands with bits clear up to about 0.14% slow (band 0 at tt). The start leaves band 0 at ss, -40 C, 1.71 V 0.027% slow.
