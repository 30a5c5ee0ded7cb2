# Ring: shape of the fine tuning curve

Each fine slice is a MIM capacitor to a ring node in series with an LVT switch whose gate is vctrl. The slice adds capacitance as the switch starts to conduct, so Kvco follows the switch's turn-on rather than being flat. Three switch strengths were swept on the ring alone (scratch runs, vbp at 2/7 vdda, 20 fF on ck, band near 800 MHz, Kvco/f in %/V over the six segments of the window):

| base switch per 50 fF | tt | ss | ff |
|---|---|---|---|
| W 1.65 um, L 2 um | 4.6 to 6.6 | 7.3 to 5.4, falling | 2.1 to 8.6, rising |
| W 0.83 um, L 1 um | 2.2 to 4.7 | 3.9 to 2.9, falling | 2.5 to 9.7, rising |
| W 0.21 um equivalent, L 2 um | 7.0 to 2.5, falling | 7.3 to 3.2, falling | 4.2 to 1.0, falling |

The LVT threshold moves with temperature, and this moves the steep part of the curve along vctrl: toward the top of the window at ff and -40 C, toward the bottom at ss and 125 C. No single switch size gives a flat curve at all three corners, and the first row is in the netlist.

With div16, outdiv and the bias block in place the bottom of the window is weaker still. In the ring bench at tt (signoff sim, schematic, bands 20 to 38 that serve 704 to 896 MHz) the fine range is +1.8 to +2.6% on the fast side and -3.3 to -3.6% on the slow side, and Kvco is 7 to 22 MHz/V in the lowest segment against 41 to 56 MHz/V in the upper ones. At ff (the same deck run by ngspice with the ff, low-R/C models, before its first point got six cycles) the fast side reaches +1.8 to +2.3% and Kvco runs from 6 to 18 MHz/V at the bottom to 58 to 70 MHz/V near the top. The ±2.8% fine range and the 30 to 55 MHz/V Kvco are therefore not met. Near vdda/6 the slices also settle slowly, about 0.5% of period over ten cycles after a start at band 28, tt, so the bench holds its first point for six cycles. That longer hold raised the lowest segment by only a few MHz/V, so the weak bottom of the window is the ring's own.

Ways still open: split each slice into legs with staggered turn-on (an LVT and a regular NMOS in parallel, or switches of different strength), and give the slice switches a source bias that follows the threshold over temperature.

The same weakness costs band overlap at ss. In the ring bench at ss (signoff sim, schematic) the bands that serve 704 to 896 MHz (10 to 24) overlap by 17.4 MHz or more, but the slow bands below 704 MHz do not: from band 28 down the overlap falls below 15 MHz, to 8.3 MHz between bands 62 and 63 near 410 MHz, so band_overlap is missed at ss. There the fine range is about 3% in all, against a 1.1% step, because at 125 C and slow edges the slices add almost nothing in the lower half of the window (scratch run, band 60: Kvco/f 0.7 %/V in the lowest segment). Bit slices made 50% larger (capacitor and switch together) raised that band's range only to 4.0% (scratch run), while the steepest segment of band 50 at ff (770 MHz) rose from 71 to 91 MHz/V, so that change is not in the netlist.
