# Ring: speed spread of an all-lvt ring

## Failure

The first lvt ring used pfet_01v8_lvt (0.35 um) and nfet_01v8_lvt (0.3 um) in all three inverters. Its supply sensitivity was low, but its speed spread over the corners was not. The same ring (16/8 um inverters, 280 fF of fixed MIM a node, header on the new bias, div16 as load, vctrl at vdda/6) ran at these frequencies in scratch runs:

| condition | lvt pull-up (MHz) | regular pull-up (MHz) | lvt and regular pull-up (MHz) |
|---|---|---|---|
| tt, 27 C, 1.8 V | 822 | 521 | 712 |
| ss, 125 C, 1.71 V | 547 | 388 | 510 |
| ff, -40 C, 1.89 V | 1208 | 719 | 1000 |
| ss, -40 C, 1.71 V | 670 | 370 | 548 |
| ff, 125 C, 1.71 V | 831 | 573 | 745 |
| spread, fastest over slowest | 2.21 | 1.94 | 1.96 |

The lvt devices lose mobility when hot, and their low threshold does not make up for it, so ss at 125 C is 2.21 times slower than ff at -40 C. Keeping f_high at 986 MHz at the slowest corner and f_low under 704 MHz at the fastest then needs a bank span near 3.1, and with 63 equal units the bands that serve 704 to 896 MHz at ss would step by about 3%, over the 2.5% that the fine range covers.

The regular-threshold pull-up (second column) cuts the spread but drops 16.9% for 90 mV less vcore at ss, -40 C.

## Fix

Each pull-up is now an 8 um lvt device in parallel with a 48 um regular one, both under the header, with lvt nfets (16 um, 0.3 um) below. The mixed pull-up spreads 1.96 to 1 (third column, at half the present widths). Its static drop for 90 mV with the present ring is 8.5 to 13.3% (doc/notes/ring-supply-sensitivity.md).
