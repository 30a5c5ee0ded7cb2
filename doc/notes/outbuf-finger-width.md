# outbuf: width of the output fingers

## Cause

outbuf was first drawn with the same finger count for the PMOS and the NMOS of each stage, so that the gate bars lined up. The last stage had ten fingers of 1.7 um PMOS and ten of 0.65 um NMOS, the third stage four of 1.875 and four of 0.7 um, and the second two of 1.6 and two of 0.6 um. The row held, but the fall at ss lost most of the margin that the schematic had.

| corner | extracted outbuf, rise / fall (ps) | schematic outbuf, rise / fall (ps) |
|---|---|---|
| tt | 60.27 / 55.97 | 53.43 / 46.38 |
| ss | 72.24 / 79.63 | 63.05 / 60.57 |
| ff | 53.00 / 41.85 | 44.75 / 33.95 |

The extracted figures are from `signoff run signoff/outbuf.toml -j 1` with outdiv schematic, the schematic figures from `signoff sim signoff/outbuf.toml outbuf --corner CORNER --schematic -j 1`. Both used the bench as it then was, which read the edges from 20 ns of a 26 ns run. The present bench reads them from 10 ns of 17 ns and gives the same figures to 0.01 ps on the present layout.

At ss the extracted devices alone, with the extracted capacitors taken out, gave 64.81 ps rising and 72.06 ps falling (scratch run of the signoff deck), so most of the slower fall came from the devices and not from the wiring. A kit nfet of 0.65 um carries 19% less current per um than one of 6.5 um. The PMOS hardly depends on width.

| device | current per um at ss, 125 C, 1.71 V, gate and drain at the rail (uA) |
|---|---|
| nfet 0.65 um | 301 |
| nfet 1.4 um | 332 |
| nfet 1.625 um | 336 |
| nfet 6.5 um | 370 |
| pfet 1.7 um | 154 |
| pfet 2.125 um | 154 |
| pfet 17 um | 159 |

These currents come from a scratch operating point of single kit devices with the ss corner's models.

## Fix

The NMOS is now drawn with fewer, wider fingers than the PMOS: four of 1.625 um in the last stage, two of 1.4 um in the third and one of 1.2 um in the second. The PMOS of the last stage has eight fingers of 2.125 um. The schematic's widths are unchanged. The same `signoff run` now gives 58.61 / 51.14 ps at tt, 69.61 / 70.16 ps at ss and 51.42 / 40.13 ps at ff (rise / fall), and the cell grew from 92 to 96 um2.
