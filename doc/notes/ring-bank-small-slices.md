# Ring: fine slices on the smallest bank bits

The first complete bank had a fine slice on every bit, each with a capacitor in the bank's binary ratio and an LVT switch whose conductance was scaled with it. Below about 6 fF the switch met the minimum width of 0.42 um, so its conductance was set by length instead (up to 8 um on bit 0). The tt band sweep of that netlist (scratch run, vctrl = vdda/2) gave steps of 1.8% from band 0 to 1 but 4.8% from band 7 to 8 and 4.2% from 15 to 16. The gate of a long switch couples its slice capacitor to vctrl, an AC ground, so the small slices loaded the ring whether their bit was on or not, and the small bits were worth less than their share.

Bits 0 and 1 then lost their slices. The same sweep gave smoothly falling steps of 2.8% at band 0, 2.2% at band 7 and 1.5% at band 31.

The present slices have two legs each, at 1% and about 1.5% of the slice's share of the node (doc/notes/ring-fine-tuning.md). On bit 3 (89 fF) these legs would need MIMs of 0.9 and 1.3 fF, under the smallest MIM of about 2.6 fF (1 by 1 um), so bits 0 to 3 carry no slice, and bit 4 has its step leg at that smallest size, 1.5 times its share. Bits 0 to 3 hold 15 of the 63 bank units, so in bands where they are set the fine range is up to about a quarter smaller than in bands where they are clear.
