Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand and reported only faults they could show. The table keeps each case, its severity, the fix, and the test or run that covers it. A row whose part is not built yet says so, and its check stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At lock the divided clock runs at the reference frequency, so a one-bit synchroniser on clk_ref counts no edges and the search cannot tell 830 MHz from 770 MHz. The watchdog sampling clk_ref with clk_div raises ref_lost after every lock.
     - serious
     - Free-running Gray counter on clk_div sampled through two clk_ref flops; the watchdog samples the reference divided by 4.
     - Logic bench cases at 44, 50 and 56 MHz from presets 0, 31 and 63, and 200 locked windows without ref_lost; model row lock_misses. Not built yet.
   * - R2
     - Bandwidth taken as the loop gain K rather than the closed-loop -3 dB point: at 85 MHz/V and ff the loop reaches 5 MHz.
     - serious
     - Kvco 30 to 55 MHz/V at every lock point; filter sections at 10 to 12 MHz with R2 at least 3 R1.
     - Model rows bandwidth_min, bandwidth_max and phase_margin. Not built yet; the ring bench prints Kvco at every band centre.
   * - R3
     - One fixed fine group over a 2.5 to 1 bank gives a 3.3 to 1 spread of Kvco.
     - serious
     - Six-bit bank with steps of 2.5% or less, and a fine slice on each bank bit in the bank's ratio plus a base slice.
     - Ring bench (``kvco_centre_min``, ``kvco_centre_max``, ``fine_range_min_pct``); model bandwidth rows, not built yet.
   * - R4
     - A regular NMOS fine switch is below threshold at the bottom of the control window at ff and -40 C, so Kvco collapses there.
     - serious
     - nfet_01v8_lvt fine switches.
     - Ring bench at ff (``kvco_window_min``) and row band_overlap.
   * - R5
     - The search keeps the band bracketing the target, whose reach ends just short of it; 32-cycle windows still read 32, so locked is set while the output slips.
     - serious
     - End on whichever of the last kept and last rejected codes counted nearer 64; lock also needs a steady phase pattern.
     - Logic bench cases at 40 and 60% between band centres; model row lock_misses. Not built yet.
   * - R6
     - When the reference stops, every clk_ref flop freezes, so locked stays high and OFF is never entered.
     - serious
     - Asynchronous reset of the sequencer with synchronised release; ring_en gated by pg and en directly; watchdog on clk_div.
     - Logic bench cases that stop the reference, then drop en; Icarus reset test. Not built yet.
   * - R7
     - A reference just beyond an end band never ends in a calibration failure.
     - serious
     - TRACK failing at code 0 or 63 with the error pointing out of the bank enters CALFAIL.
     - Row calibration_failure_flagged. Not built yet.
   * - R8
     - A droop slip starts a full search, which steps the cluster clock through trial bands while the cores run.
     - serious
     - One count off keeps lock; relock in band; search only after restart or 8 windows without lock.
     - Model droop case; stretch row droop_no_slip. Not built yet.
   * - R9
     - Droop without slip is out of reach for lock points more than about 2% from band centre.
     - minor
     - None; carried as a stretch row with this analysis.
     - Model row droop_no_slip. Not built yet.
   * - R10
     - The planned fault "outbuf on vdda" hardly moves the droop stretch.
     - minor
     - The fault puts the ring on vdda instead.
     - Fault ring_on_vdda against row droop_stretch.
   * - R11
     - Asynchronous select changes in outdiv cut runt pulses, and 01 to 10 passes through 00 or 11.
     - minor
     - Selects retimed on ck, switching while the output is low.
     - Outdiv bench (``min_pulse_ps``).
   * - R12
     - A 45% reference leaves 0.1 vdda at 50 MHz on the detector output, a -38.5 dBc spur with faster sections.
     - minor
     - Kvco at most 55 MHz/V and sections of 10 to 12 MHz.
     - Loop bench rows spur_50mhz and spur_100mhz with a 45% reference.
   * - R13
     - At 30 MHz/V a ring at -95 dBc/Hz integrates over 9 ps at tt.
     - minor
     - Ring at -98 dBc/Hz or less at 1 MHz.
     - Model rows random_jitter and random_jitter_typical. Not built yet.
   * - R14
     - A loop bench that spends its budget on the deck times out at signoff's 30-minute default.
     - minor
     - The deck is budgeted at 10 minutes a corner and the loop bench sets ``minutes = 40``.
     - CI wall time, recorded with each landing.

Second review
-------------

A second reading of the plan and the specification worked five more cases by hand. Each was checked against the built design where its part exists. S1 and S4 were reproduced in simulation; the others wait on the logic, the model or the flow, and stand in ``signoff/pending`` with the rule that their part must keep.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Locked at tt with vcore at 1.80 V, the rail then settles at 1.71 V. In the schematic (scratch runs of clock_path with div16 at tt, band 28, which serves 800 MHz), the band spans 783 to 829 MHz across the control window at 1.80 V but only 651 to 668 MHz at 1.71 V, a 20% drop against the 4.5% that the plan assumed, so 800 MHz is far outside the band. A slow rail or temperature change can therefore push a locked loop out of its band, and relocking in the same band cannot succeed.
     - serious
     - In TRACK the logic steps the band one code towards the centre before the lock phase reaches the window's edge, with the loop closed.
     - Model case that ramps vcore between 1.71 and 1.89 V while locked. Not built yet (pending row ``review_rail_drift``).
   * - S2
     - Nothing gates clk_out while bands are tried, so START and every new search send the cluster a clock up to 1.6 GHz at ff.
     - serious
     - outdiv's spare code 11 holds its output low, entered and left at the same safe point as the other codes; the logic drives 11 through START and SEARCH.
     - Code 11 is built and checked in the outdiv bench. The logic's part and the shortest clk_out period in the logic bench are not built yet (pending row ``review_search_clock_gate``).
   * - S3
     - A reference beyond the fast end of the bank rejects every trial, code 0 is never counted, code 1 wins, and the logic searches again forever with cal_fail low.
     - serious
     - When every trial is rejected the search ends on code 0 without comparing counts.
     - Calibration-failure cases beyond each end of the bank in the logic bench. Not built yet (pending row ``review_calfail_fast_end``).
   * - S4
     - A change of outdiv from 01 to 10 with the two bits skewed can be captured as 00 and emit a full-rate cycle.
     - minor
     - outdiv synchronises both selects to ck and accepts a new pair only after two equal consecutive samples.
     - Outdiv bench, 01 to 10 and 10 to 01 with skews up to 1 ns either way (``swap_min_period_ps``).
   * - S5
     - The clk_ref tree's insertion delay can make the lock detector sample clk_div on its edge at the end of the control window, which the Verilated model cannot show.
     - minor
     - Constrain the clk_ref insertion delay against the clk_div sampling path in the flow, and apply the routed skew to the model's phase samples.
     - Flow constraints and model phase samples. Not built yet (pending row ``review_sample_skew``).
