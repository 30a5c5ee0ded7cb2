# outdiv: short low phase when switching to divide-by-1

The first outdiv clocked its two counter flops from the same buffer as the eight select and code flops, and took the complement outputs from the slave storage node. The outdiv bench at ss (125 C, 1.71 V, 896 MHz) printed min_low_ps = 465, below the divide-by-1 phase of about 550 ps. tt and ff passed. The short phases came from the switches from divide-by-2 and divide-by-4 to divide-by-1 (465 and 485 ps). The divided outputs lag ck by the clock buffer, the flop and two gates, which was about 580 ps at ss, while the direct path has only the two gates. The last low phase before the first direct pulse is one ck period less that difference.

The counter now has its own clock branch, the flops drive q and qb through inverters so that no gate loads the storage node, and the carry and compare gates are smaller. The counter lags ck by 280 to 350 ps at ss, and the same bench at ss now prints min_low_ps = 544, which is the divide-by-1 low phase itself.

The TSPC counter that later replaced these flops (outdiv: simulation cost of the select logic) keeps the divided outputs close to ck. In the outdiv bench at ss, -40 C, 1.71 V, count0 lags ck by about 220 ps, and the bench at ss still prints min_low_ps = 544.
