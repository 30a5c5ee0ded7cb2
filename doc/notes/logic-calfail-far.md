# Logic: calibration failure far outside the bank

The first sequencer entered CALFAIL only when lo or hi asked for a band step past code 0 or 63. With a reference far outside every band, the logic bench's cases calfail_far_below (half the slowest band's frequency) and calfail_far_above (1.2 times the fastest) never ended flagged. The search ended on code 63 or 0 as it should, but in TRACK the detector only beat against the reference. Its output then averaged to vdda/2, vctrl stayed inside the guarded window, and neither lo nor hi held for 16 cycles. After 8 windows without lock the sequencer searched again, came back to the same end code, and repeated this for as long as the case ran. The run was the logic bench on a development parameter set with a regular 64-band bank, before the model's parameter sets were committed.

The eighth window without lock now enters CALFAIL instead of a new search when the band is 0 and the count is under 127, or when the band is 63 and the count is over 129. The count then points out of the bank, which is the case of review finding R7. Both cases end flagged on the same parameter set.
