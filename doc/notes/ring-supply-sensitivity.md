# Ring: supply sensitivity

## Failure

The first ring used regular-threshold inverters under a header whose gate sat at 2/7 of vdda. At tt, band 28, vctrl at vdda/2 it ran at 807.7 MHz with vcore at 1.80 V and 645.5 MHz at 1.71 V (20%), and the droop bench gave 15.6 to 28.7%. A slow change of vcore then needed many band steps, and a 100 ns droop slipped.

## Fix

The pull-ups are now a mix of lvt and regular-threshold pfets (doc/notes/ring-corner-spread.md), the nfets are lvt, and the header gets its gate from the threshold-following bias with 0.56 V or more of overdrive (doc/notes/bias-header-overdrive.md). The header is 800 um wide, so it drops about 25 mV at tt and the inverters carry most of the sensitivity.

## Share of header and inverters

Both sets of figures below are static, from scratch runs of bias, ring and div16 (schematic, vctrl at vdda/2, a band near 800 MHz at each condition), with vcore at its nominal value and 90 mV lower. The second column shorts the header, so it gives the inverters' part alone. The difference is the header's part.

| condition | band | drop, whole ring (%) | drop, header shorted (%) | header's part (points) |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 27 | 9.32 | 9.06 | 0.26 |
| ss, 125 C, 1.71 V | 9 | 9.12 | 8.93 | 0.19 |
| ff, -40 C, 1.89 V | 52 | 8.84 | 8.54 | 0.30 |
| ss, -40 C, 1.71 V | 14 | 13.18 | 12.74 | 0.44 |
| ff, 125 C, 1.71 V | 34 | 8.48 | 8.29 | 0.19 |

The header's overdrive falls by the full 90 mV in a droop, because its gate is referenced to vss, but it drops so little of the supply that it adds only 0.2 to 0.4 points. The inverters set the rest. Their share is highest at ss and -40 C, where the regular-threshold pull-ups have the least overdrive.

## Droop bench

The droop bench (ring, bias, outdiv at divide-by-1 and outbuf into 100 fF, vcore falling 90 mV in 2 ns, signoff sim, schematic) gives the period stretch within four cycles. Its figures are in doc/notes/ring-crossings.md with those of the crossings. The bench's stretch runs about 1.1 times the static drop of the table.

The band search of the droop bench first ran each trial band for 8 ns and read the time from its third to its fifth rising edge. With the present ring the slow bands at ss run near 400 MHz, so that window held too few edges, a failed measure read as a fast band and the search ended on band 63. Each trial now runs 16 ns.
