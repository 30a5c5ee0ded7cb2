# div16 bench

benches/div16.sh is a command bench with two decks. The count deck runs the drawn ring and its bias in band 0 with vctrl at vdda/6, the ring bench's fastest point, and the extracted div16 on its tap. div drives a copy of the detector's fb inverter (1.0 and 0.5 um at 0.15 um) with 5 fF behind it and the 4 fF wire estimate, and div4 drives its 6 fF wire estimate. A 20 ns start gives the ring's period, and the main run then lasts 68 div periods of that estimate plus 8 ns. The script counts the rising edges of ck, div and div4 from div's second rising edge after 5 ns over 64 periods of div, and prints miscounts, the number of ck edges less 16 times div's, plus the difference between the number of ck edges and 4 times div4's. If div never makes 66 edges, the whole record after 5 ns is counted instead. The power deck drives the extracted divider through a copy of the ring's tap buffer on vcore from an ideal 800 MHz pulse, loads div with the drawn detector, and averages the divider's own supply current over two whole periods of div after 30 ns.

## Run time

The first form was one deck in which both circuits shared the matrix, and the power circuit's pulse stayed at 0 V until a second run. At 50 steps a ring cycle the count took 430 s of CPU at tt (`signoff sim signoff/div16.toml div16 --corner tt -j 1`, on the first drawing). The two circuits now run as separate decks, and the count runs at 25 steps a ring cycle. At ff the count at 30 steps read the ring at 1730.39 MHz and took 115 s of CPU for ngspice alone, and at 25 steps it read 1728.86 MHz with 14% fewer time points.

The figures below are from `signoff run signoff/div16.toml -j 1` (SIGNOFF PASS), on the extracted divider, ring and bias. The CPU times are of ngspice alone on the decks of that run, rerun from copies of their run folders on the shared machine, tt and ff side by side and ss alone.

| corner | miscounts | ring_mhz | ring bench, band 0 at vdda/6 (MHz) | power_uw | count deck CPU (s) | power deck CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0 | 1282.83 | 1282.83 | 179.25 | 109.4 | 10.5 |
| ss | 0 | 951.52 | 951.29 | 164.69 | 104.5 | 10.0 |
| ff | 0 | 1728.50 | 1729.38 | 195.09 | 126.7 | 13.4 |

A corner therefore takes about two CPU-minutes, nearly all of it in the 64 div periods that the row asks for (about 1100 ring cycles).

The period estimate once ran 12 ns and measured eight periods from 4 ns. At ss band 0 runs near 950 MHz, the ninth rising edge came too late and the run failed, so the start is now 20 ns long with the measure from 6 ns.
