# Model: sample skew at the ends of the guarded window

With the routed sample skew applied to the logic's clock inputs, the model's rail drift loses lock once the skew passes either end of a range of about 3 ns.

| corner | holds from | to | drops beyond |
|---|---|---|---|
| tt | -0.75 ns | +1.5 ns | 1 at -1.0 ns, 10 at +1.75 ns |
| ss | -1.0 ns | +1.5 ns | 7 at -1.5 ns, 7 at +1.75 ns |
| ff | -1.0 ns | +1.75 ns | 13 at -1.5 ns, 14 at +2.0 ns |

These figures come from `elkmodel cases` on the parameters that the model testbench wrote at each corner (extracted ring, worktree commit b6dd348 for tt and ss, bf2ad95 for ff), with the same skew in every case.

Each drop comes just before a band step. While vcore rises, vctrl climbs to about 1.39 V at tt before vwin's hi steps the band, and the divider's rise then sits 210 to 211 degrees after the reference rise at 50 MHz, so clk_div falls about 1.7 ns after the reference rise. A rising-edge sample that lags by more than that reads clk_div low, the phase pattern changes and the flag falls. At the other end of the window (vctrl near 0.3 V, 320 to 325 degrees) clk_div falls 0.9 to 1.2 ns before the falling edge of a 45% reference, so a negative skew beyond that does the same. The phase at these ends is set by the detector's levels and vwin's thresholds, so it moves little between corners (209 to 212 and 320 to 325 degrees over tt, ss and ff while locked with no skew).

The lock points of the lock matrix lie well inside these ends (84 to 122 degrees folded at tt), and their skew cases keep 1.4 ns or more between a sample and a clk_div edge at every corner with -0.5 to +1.5 ns. A steady lock in the model never fails on its own, because the model has no jitter and no flop aperture. The highest lock point at tt held with a skew of +3.34 ns, 5 ps from a clk_div edge. The rail drift is therefore the case that shows the skew, and it runs at both ends of the routed skew among the skew cases.

The design needs no change for the skew of a small block's tree. The routed sample skew must stay inside about -0.9 to +1.7 ns at 50 MHz, less the flops' setup and hold time and the reference jitter, and the row sample_skew_misses fails for a clock-tree file outside the range that the rail drift holds. The rail drift runs at 50 MHz and 45% duty only.
