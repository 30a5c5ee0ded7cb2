# Ring: fine slices on the smallest bank bits

The first complete bank had a fine slice on every bit, each with a capacitor in the bank's binary ratio and an LVT switch whose conductance was scaled with it. Below about 6 fF the switch met the minimum width of 0.42 um, so its conductance was set by length instead (up to 8 um on bit 0). The tt band sweep of that netlist (scratch run, vctrl = vdda/2) gave steps of 1.8% from band 0 to 1 but 4.8% from band 7 to 8 and 4.2% from 15 to 16. The gate of a long switch couples its slice capacitor to vctrl, an AC ground, so the small slices loaded the ring whether their bit was on or not, and the small bits were worth less than their share.

Bits 0 and 1 now carry no fine slice, and the slices of bits 2 and 3 keep the minimum width with lengths of 4.32 and 2.16 um. The same sweep then gave smoothly falling steps of 2.8% at band 0, 2.2% at band 7 and 1.5% at band 31. The missing slices are 3 of the 63 bank units, which moves the fine range of a band by less than 1%.
