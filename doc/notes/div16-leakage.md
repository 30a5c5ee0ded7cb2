# div16: stage 3 lost count at fast, hot corner

The first div16 used minimum-length devices (0.15 um) in all four toggle stages. A scratch transient of div16 alone (ck from a pulse source through a two-inverter buffer on vcore, one inverter of kit devices as the detector load) at ff, 125 C, 1.71 V counted correctly at 300 MHz but failed at 200 MHz and below. At 100 MHz stage 3 made extra toggles, and the output period wandered between 80 and 120 ns instead of 160 ns. At 200 MHz it divided by 8. The dynamic nodes of the later stages float for half a period of their own clock (up to 40 ns at a 100 MHz input), and at 125 C the subthreshold leakage of minimum-length devices flips them within that time.

Stages 2 to 4 now use 0.3 um channels. The same runs count correctly down to 100 MHz at ff, 125 C with 1.71 and 1.89 V, and still divide 2.2 GHz at ff, -40 C. The first stage keeps 0.15 um for speed, because it always runs at the full ring frequency. The longer stage 4 adds about 0.4% to the output duty at 800 MHz (50.2% before, 50.6% after, tt).
