Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. A second reading of the plan followed, and the first landing was reviewed in turn. The reviewers worked concrete cases by hand and reported only faults they could show. Each table keeps the case, its severity, the fix, the test or run that covers it, and its status.

A finding has passed when every row, case and fault that covers it held in the clean-clone CI run of commit 2b28398 (``signoff run`` of both configurations in signoff/, extracted ring). An open finding stands in ``signoff/pending`` under the key given, with its figures and attempts.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 31 7 24 20 13

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - At lock the divided clock runs at the reference frequency, so a one-bit synchroniser on clk_ref counts no edges and the search cannot tell 830 MHz from 770 MHz. The watchdog sampling clk_ref with clk_div raises ref_lost after every lock.
     - serious
     - Free-running Gray counter, sampled through two clk_ref flops. The watchdog samples the reference divided by 4. The counter now runs on div4 (T8).
     - Logic bench cases ``lock_44mhz_preset0`` to ``lock_56mhz_preset63`` (44, 50 and 56 MHz from presets 0, 31 and 63, then 200 locked windows with no ref_lost). Model row lock_misses, met at every corner.
     - passed
   * - R2
     - Bandwidth taken as the loop gain K rather than the closed-loop -3 dB point: at 85 MHz/V and ff the loop reaches 5 MHz.
     - serious
     - Kvco 30 to 55 MHz/V at every lock point (since set by T9). Filter sections at 10 to 12 MHz with R2 at least 3 R1.
     - Model rows bandwidth_min, bandwidth_max and phase_margin (``bw_min_mhz``, ``bw_max_mhz``, ``pm_min_deg``), computed from the closed-loop transfer at every lock point reached, met at every corner.
     - passed, over the held window on settled band curves
   * - R3
     - One fixed fine group over a 2.5 to 1 bank gives a 3.3 to 1 spread of Kvco.
     - serious
     - Six-bit bank with steps of 2.5% or less, and fine slices in the bank's ratio on a base slice and on bits 4 and 5. Bits 0 to 3 carry none, because their legs would fall under the smallest MIM.
     - Ring bench (``kvco_centre_min``, ``kvco_centre_max``, ``fine_range_min_pct``, ``guard_fine_min_pct`` in the guarded window, and ``serving_step_max_pct``), printed without a row. Model bandwidth rows as for R2.
     - open (``ring_serving_step``), guarded fine range, Kvco and bandwidth rows passed
   * - R4
     - A regular NMOS fine switch is below threshold at the bottom of the control window at ff and -40 C, so Kvco collapses there.
     - serious
     - nfet_01v8_lvt fine switches.
     - Ring bench at ff (``kvco_window_min``, and ``guard_kvco_min_mhz_v`` in the guarded window), printed without a row. Row band_overlap.
     - passed
   * - R5
     - The search keeps the band bracketing the target, whose reach ends just short of it. Its 32-cycle windows still read 32, so locked is set while the output slips.
     - serious
     - End on whichever of the last kept and last rejected codes counted nearer the target (192 in the 48-cycle div4 windows of T8). Lock also needs a steady phase pattern.
     - Logic bench cases ``between_40pct`` and ``between_60pct``. Lock test case ``lock.pattern_change``. Model row lock_misses (see R1).
     - passed
   * - R6
     - When the reference stops, every clk_ref flop freezes, so locked stays high and OFF is never entered.
     - serious
     - Asynchronous reset of the sequencer with synchronised release. ring_en gated by pg and en directly. Watchdog on clk_div.
     - Logic bench cases ``ref_stop_search``, ``ref_stop_track``, ``ref_stop_locked`` and ``ref_return_locked``. Icarus reset test, row logic_reset (``reset_unknown_outputs``).
     - passed
   * - R7
     - A reference just beyond an end band never ends in a calibration failure.
     - serious
     - TRACK failing at code 0 or 63 with the error pointing out of the bank enters CALFAIL, and so does the eighth window without lock at an end code whose count points out of the bank.
     - Logic bench cases ``calfail_fast_end``, ``calfail_slow_end``, ``calfail_far_below`` and ``calfail_far_above``, row calibration_failure_flagged (``cal_fail_flagged``). Lock test case ``lock.calfail_past_63``.
     - passed
   * - R8
     - A droop slip starts a full search, which steps the cluster clock through trial bands while the cores run.
     - serious
     - One count off keeps lock. The loop relocks in its band, and a search runs only after restart or 8 windows without lock.
     - Model droop cases at the band centre and the lowest and highest lock points, project row droop_searches. The relock time is printed as ``droop_relock_max_us`` without a row, because the lock criteria need at least 1.28 us at 50 MHz and the case's 1 us cannot hold. Lock test cases ``lock.one_off_alternating``, ``lock.relock_in_band``. Logic bench case ``ref_jump_relock``.
     - passed
   * - R9
     - Droop without slip is out of reach for lock points more than about 2% from band centre.
     - minor
     - None. Carried as a stretch row with this analysis.
     - Stretch row droop_no_slip (``droop_slips``, with ``droop_slips_centre`` at the band centre). Stands in ``signoff/pending`` (``stretch_droop_no_slip``).
     - open (``stretch_droop_no_slip``)
   * - R10
     - The planned fault "outbuf on vdda" hardly moves the droop stretch.
     - minor
     - The fault puts the ring on vdda instead.
     - Fault ring_on_vdda against row droop_stretch.
     - passed
   * - R11
     - Asynchronous select changes in outdiv cut runt pulses, and 01 to 10 passes through 00 or 11.
     - minor
     - Selects retimed on ck, switching while the output is low.
     - Outdiv bench (``min_pulse_ps``), project row outdiv_shortest_phase.
     - passed
   * - R12
     - A 45% reference leaves 0.1 vdda at 50 MHz on the detector output, a -38.5 dBc spur with faster sections.
     - minor
     - Kvco at most 55 MHz/V (since 62, T9) and sections of 10 to 12 MHz.
     - Loop bench rows spur_50mhz and spur_100mhz with a 45% reference.
     - passed
   * - R13
     - At 30 MHz/V a ring at -95 dBc/Hz integrates over 9 ps at tt.
     - minor
     - Ring at -98 dBc/Hz or less at 1 MHz.
     - Model rows random_jitter and random_jitter_typical (``rj_ps``, an estimate from the ring's impulse sensitivity and .noise). Both are met at every corner.
     - passed
   * - R14
     - A loop bench that spends its budget on the deck times out at signoff's 30-minute default.
     - minor
     - The deck is budgeted at 10 minutes a corner and the loop bench sets ``minutes = 40``.
     - The loop bench's ``minutes = 40``. The run time of the present loop bench is not recorded yet.
     - passed (CI in 19.0 minutes and 98.9 CPU-minutes, clean-clone run of commit d8dd51d)

Second review
-------------

A second reading of the plan and the specification worked five more cases by hand. S1 and S4 were reproduced in simulation. S1, S2 and S3 are built into the logic and the model. The model applies the routed skew of S5, and its figures wait on the logic's flow.

.. list-table::
   :header-rows: 1
   :widths: 5 31 7 24 20 13

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - Locked at tt with vcore at 1.80 V, the rail then settles at 1.71 V. In the schematic (scratch runs of clock_path with div16 at tt, band 28, which serves 800 MHz), the band spans 783 to 829 MHz across the control window at 1.80 V but only 651 to 668 MHz at 1.71 V, a 20% drop against the 4.5% that the plan assumed, so 800 MHz is far outside the band. A slow rail or temperature change can therefore push a locked loop out of its band, and relocking in the same band cannot succeed.
     - serious
     - In TRACK the logic steps the band one code when vwin's lo or hi has held for 16 cycles, with the loop closed. The ring's supply sensitivity was cut (T2).
     - Model project rows rail_drift_lock_drops and rail_drift_slips, with ``rail_drift_band_steps`` printed. Logic bench case ``rail_drift``.
     - passed
   * - S2
     - Nothing gates clk_out while bands are tried, so START and every new search send the cluster a clock up to 1.6 GHz at ff.
     - serious
     - outdiv's spare code 11 holds its output low, entered and left at the same safe point as the other codes. The logic drives 11 through START and SEARCH, and in TRACK until the first lock (T11).
     - Changes into and out of code 11 are among the outdiv bench's select changes (``min_pulse_ps``). Logic bench cases ``clk_out_div1``, ``clk_out_div2`` and ``clk_out_div4`` (no clk_out period shorter than the set period from enable to the lock flag).
     - passed
   * - S3
     - A reference beyond the fast end of the bank rejects every trial, code 0 is never counted, code 1 wins, and the logic searches again forever with cal_fail low.
     - serious
     - When every trial is rejected the search ends on code 0 without comparing counts.
     - Logic bench cases ``calfail_fast_end`` (1.01 times the fastest band) and ``calfail_far_above``, row calibration_failure_flagged.
     - passed
   * - S4
     - A change of outdiv from 01 to 10 with the two bits skewed can be captured as 00 and emit a full-rate cycle.
     - minor
     - outdiv synchronises both selects to ck and accepts a new pair only after two equal consecutive samples.
     - Outdiv bench, 01 to 10 and 10 to 01 with skews up to 1 ns either way (``swap_min_period_ps``), project row outdiv_skewed_swap.
     - passed
   * - S5
     - The clk_ref tree's insertion delay can make the lock detector sample clk_div on its edge at the end of the control window, which the Verilated model cannot show.
     - minor
     - Constrain the clk_ref insertion delay against the clk_div sampling path in the flow. The model delays the logic's clk_ref by a positive sample skew and its clk_div and div4 by a negative one, reads the least and greatest skew from the flow's clock-tree file (flow/clock_tree.txt, 0.086 to 0.435 ns over the slow and fast corners), and runs the lock matrix, the droop cases and the rail drift at the greatest.
     - Flow bench: the SDC holds clk_div's arrival at the two phase-pattern flops within -1.0 to 1.0 ns of their clk_ref edge and the Gray count's within -1.0 to 2.0 ns, and the bench fails when the routed figures leave the committed clock-tree file. Project row sample_skew_misses: the lock points of lowest and highest vctrl with 45% and 55% reference duty, and the rail drift, at both ends of the routed skew. The rail drift holds from -0.75 to +1.5 ns at tt and loses lock at -1.0 and +1.75 ns (model on the parameters of the model testbench at tt, extracted ring, with a provisional clock-tree file), so the routed skew leaves about 1.3 ns of room.
     - passed

Review of the first landing
---------------------------

The first landing was read as a design review of its netlists, benches and waveforms, and its benches were run again at the crossings that the specification's ranges allow. T1 to T3 and T12 came from those runs. T4 to T11 were worked by hand from the specification and the revised plan alone. The plan carries each fix, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 31 7 24 20 13

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - At ss, -40 C, 1.71 V the header's gate sat at 2/7 of vdda (0.49 V) against a threshold of 1.09 V, so its overdrive was 0.13 V. The loop bench's search reached only 665 MHz from code 0 and could not lock, and the ring bench lost its first period.
     - serious
     - vbp from a res_high_po current through a diode-connected PMOS, so it follows the threshold. Header overdrive 0.5 V or more at every corner and crossing.
     - Project rows osc_low_ss_cold, osc_high_ss_cold and band_overlap_ss_cold (ring bench at ss, -40 C, 1.71 V), and osc_low_ff_hot, osc_high_ff_hot and band_overlap_ff_hot (ff, 125 C, 1.71 V). The overdrive itself has no row.
     - passed
   * - T2
     - At tt, band 28, vctrl at vdda/2, the first ring ran at 807.7 MHz with vcore at 1.80 V and 645.5 MHz at 1.71 V (20%), and the droop bench gave 15.6 to 28.7%. A slow rail change then needs many band steps, and a 100 ns droop slips.
     - serious
     - Stretch budget 3 to 15% at every corner and crossing. Band steps in TRACK follow the drift. The lvt nfets and mixed lvt and regular pull-ups bring the ring inside it.
     - Row droop_stretch (``stretch_pct``) for the 3% floor, and the project rows droop_stretch_ceiling (15% at every corner), droop_stretch_ss_cold and droop_stretch_ff_hot (3 to 15% at the crossings). Model project rows rail_drift_lock_drops and rail_drift_slips. Logic bench case ``rail_drift``.
     - passed
   * - T3
     - In the bands that serve 704 to 896 MHz, Kvco between vdda/6 and 5 vdda/18 was 7.1 MHz/V at tt, 14.4 at ss and 3.5 at ff, so a lock point that drifts there has a bandwidth near 0.12 MHz.
     - serious
     - A guarded window of 0.25 to 0.75 vdda held by the logic through vwin. Fine slices in staggered legs so Kvco stays in budget inside it.
     - Ring bench figures ``guard_kvco_min_mhz_v``, ``guard_kvco_max_mhz_v`` and ``guard_fine_min_pct`` over the serving bands, printed without a row, and both budgets met with the native legs. vwin threshold rows as for T4. Model rows bandwidth_min, bandwidth_max and phase_margin (see R2).
     - passed
   * - T4
     - A draft took the guard edges from (div, div8, div4) sampled at clk_ref. A sample inside the ripple at the 011 to 100 boundary misreads by up to four sectors on every cycle, and the reference's duty and the sampling delay move the edges, so the low edge can fall under vdda/6.
     - serious
     - Two continuous-time comparators on vctrl (vwin) against 0.25 and 0.75 of vdda, independent of duty and delay.
     - vwin bench, project rows vwin_lo_rise, vwin_lo_fall, vwin_hi_rise, vwin_hi_fall, vwin_lo_hysteresis, vwin_hi_hysteresis and vwin_chatter. Model rows rail_drift_lock_drops and rail_drift_slips.
     - passed
   * - T5
     - A 2.4% band step against a 1.7% guarded fine range moves the lock point 64 degrees, and any lock test that runs while the phase settles drops lock.
     - serious
     - After a step the loss-of-lock tests rest for 32 cycles and the window in progress is dropped.
     - Lock test case ``lock.step_rest``. Logic bench case ``rail_drift`` (at least one band step, no lock drop). Model row rail_drift_lock_drops.
     - passed
   * - T6
     - At a lock point at 0.25 vdda the fold is 36 degrees away and the loop can add only 0.57% of speed, so a 100 ns droop slips unless the stretch is under 2.4%, below the droop row's 3%.
     - serious
     - None that keeps the droop row. The stretch row droop_no_slip stays printed unmet with this analysis where the model finds a slip.
     - Stretch row droop_no_slip (``droop_slips`` over the three lock points, ``droop_slips_centre`` at the band centre). Stands in ``signoff/pending`` (``stretch_droop_no_slip``).
     - open (``stretch_droop_no_slip``)
   * - T7
     - A 20% range margin at the slowest corner and a 1.8 to 1 spread put the same code at 1935 MHz at the fastest, and a 2.5 bank span with the fine range then reaches down only to 739 MHz there.
     - serious
     - 10% schematic margin. The fixed capacitors re-centre the bank when the ring is drawn: the drawn ring ran at 0.83 of its bare schematic, and the fixed MIM went from 8.465 to 6.5 um.
     - Rows osc_low and osc_high at every corner and both crossings on the extracted ring, and osc_high of the ring alone in signoff/ring.toml (971.3 MHz at ss, Magic's extracted netlist).
     - passed
   * - T8
     - A trial takes 71 cycles with the sampling flops and the code update, so the plan's order with one band step reached 671 cycles, 15.25 us at 44 MHz.
     - minor
     - 48-cycle trial windows of div4 (192 counts, 0.52% step), and a band step as soon as lo or hi has held 16 cycles.
     - Row lock_time (``lock_time_max_us``), met at every corner. The logic bench's lock cases also require lock within 15 us.
     - passed
   * - T9
     - The rows allow 24 to 66 MHz/V with each corner's Kpd, and 35 to 60 MHz/V at a fixed floor conflicts with a fine range that is a fixed fraction of frequency.
     - minor
     - Kvco at most 62 MHz/V, and at least what a 1.8% guarded fine range needs (30 MHz/V at 704 MHz, 38 at 896 MHz).
     - Ring bench figures ``guard_kvco_min_mhz_v``, ``guard_kvco_max_mhz_v`` and ``guard_fine_min_pct``, printed without a row. Model figures ``kvco_lock_min_mhz_per_v`` and ``kvco_lock_max_mhz_per_v``. Rows bandwidth_min and bandwidth_max (see R2).
     - passed
   * - T10
     - The search's first trials run the ring at up to about 1.07 GHz at ff, so div4 reaches 268 MHz.
     - minor
     - Constrain div4 at 270 MHz and size the counter for the widest window (10 bits, 295 counts).
     - Flow bench: the SDC clocks div4 at 3.7 ns, and the rows flow_setup_slow, flow_hold_slow, flow_setup_fast and flow_hold_fast read the routed counter with a 5% derate. The first run missed setup at the slow corner on a ripple carry, fixed in synthesis (doc/notes/flow-counter-carry.md).
     - passed
   * - T11
     - In TRACK before lock the ring can run 3.9% above the set frequency, and a loop bench that remeasures every band runs 37 minutes a corner.
     - minor
     - odiv held at 11 until the first lock. The loop bench measures only the searched band's curve, the detector, the filter and the divider delay.
     - Logic bench cases ``clk_out_div1``, ``clk_out_div2`` and ``clk_out_div4``. In the clean-clone CI run of commit c2af956 the loop bench's slowest corner took about 20 CPU-minutes, over its 15-minute budget.
     - passed (CI in 19.0 minutes and 98.9 CPU-minutes, clean-clone run of commit d8dd51d)
   * - T12
     - At ss, -40 C, 1.71 V the ring bench's first period estimate found no edge in 6 ns and every figure was lost.
     - minor
     - Estimate the period from band 0 at 5/6 of vdda over 20 ns, six periods after 5 ns. A failed estimate writes no window file, so the bench stops with an error.
     - Project rows osc_low_ss_cold, osc_high_ss_cold and band_overlap_ss_cold.
     - passed

Review of the third landing
---------------------------

The landing with the routed logic was read as a design review: the ring, bias and vwin netlists, the sequencer, the model's linearisation and jitter estimate, and the band tables of a clean-clone CI run. The loop, model, ring, droop and duty benches were then run at the crossings, with the rails apart, with references of 44.37 and 55.91 MHz at 55% duty and with passives skewed against devices. U6, U8 and U9 were worked by hand from the specification and the revised plan alone. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 31 7 24 20 13

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - U1
     - TRACK holds a lock point anywhere between lo's and hi's assert levels, but the bandwidth rows are judged only at the lock points that the lock cases reach (0.42 to 0.63 of vdda). The extracted ring's Kvco falls to about 5 to 12 MHz/V near 0.22 of vdda, where the bandwidth is near 0.3 MHz.
     - serious
     - Judge bandwidth, phase margin and random jitter at every control voltage of the held window in every serving band, on settled curves. Native clip legs, whose capacitance grows with vctrl from the bottom of the window, in place of the lvt step and clip legs (design note *Ring: gain over the held window*).
     - Ring bench figures ``held_kvco_min``, ``held_kvco_max``, ``held_fine_fast_pct`` and ``held_fine_slow_pct``, printed without a row. Model rows bandwidth_min, bandwidth_max, phase_margin and random_jitter over the held window.
     - passed at tt, ss, ff and both crossings (bandwidth 1.54 to 3.06 MHz, phase margin 55.6 degrees or more, random jitter 2.27 ps or less)
   * - U2
     - The droop, sample-skew and rail-drift cases start where the gain is highest.
     - serious
     - Start them from both edges of the held window in the serving band with the least gain, and at band centre.
     - Rows droop_searches, sample_skew_misses, rail_drift_lock_drops, rail_drift_slips, held_edge_starts and the stretch row droop_no_slip.
     - passed, with the stretch row droop_no_slip missed at the held window's low edge at every corner but ff (``stretch_droop_no_slip``)
   * - U3
     - band_overlap at ss was given up against the plan's 62 MHz/V budget rather than against the bandwidth rows.
     - serious
     - Retry with the legs of U1 against the bandwidth rows.
     - Row band_overlap at every corner and crossing.
     - passed (16.7 MHz at ss)
   * - U4
     - The model's band curves are read before the ring settles, and its divider delay wraps by one ring period at ss.
     - serious
     - Settled band curves, and a delay that pairs each ring edge with the divider edge it causes.
     - Row model_agreement at every corner; a meas test of a delay over one period.
     - passed: the divider delay is traced through every div16 stage (1.46 ns at ss in the clean-clone CI run of commit 1fc0cd7, above one ring period, where the old measure read 0.19 ns), with meas tests of a chain longer and shorter than a period; model_agreement 2.69 to 8.16% at the corners in that run and 3.3 to 16.9% at the crossings (doc/notes/crossings.md)
   * - U5
     - The logic bench runs on parameter sets made from the ring before it was drawn.
     - minor
     - Regenerate them from the drawn ring, and fail on a set made from other netlists.
     - Row logic_bench, with the freshness check.
     - passed: the sets were regenerated by ``make model-params`` and name the hashes of every netlist they came from; the logic bench fails on any other
   * - U6
     - Settled sweeps at every corner and crossing do not fit the CPU budget.
     - serious
     - Sweep every band only at the window's ends, the serving bands finely and settled, once a band in one transient; faults on the shortest bench that moves their row.
     - CI's wall and CPU time in the closing note.
     - passed: the clean-clone CI run of commit 1fc0cd7 took 24.3 minutes on 8 cores and 150.4 CPU-minutes; the crossings run in ``make crossings`` (179 CPU-minutes, doc/notes/crossings.md)
   * - U7
     - The band tables read one ring period a point, before the ring has settled, which puts a lock point near the window's low edge 30% off in the model.
     - serious
     - Read each point as the mean of many periods after settling.
     - Row model_agreement at a lock point near the held window's low edge.
     - passed: row model_agreement_low_edge (band 32 locked a sixteenth of the held window above its low edge at tt), 2.52% in the clean-clone CI run of commit 1fc0cd7, and model_agreement 2.69, 8.16 and 6.49% at tt, ss and ff there and 3.3 to 16.9% at the crossings of make crossings; the slow creep of the clear bits' plates after a start is described in doc/notes/ring-plate-creep.md and not cured in the benches
   * - U8
     - The rails apart and passives skewed are neither rows nor listed, and the model keeps one gain for every vcore.
     - serious
     - Band curves at vcore 1.71 and 1.89 V interpolated in vcore, and a crossings target whose results are recorded.
     - Model rows at the corners; ``make crossings``.
     - passed: band curves at 1.71 and 1.89 V for the corner's vdda, the held window judged at seven vcore levels in every band that serves anywhere in that range; the crossings' results are in doc/notes/crossings.md
   * - U9
     - Moving vwin's thresholds in cannot cure U1 alone, because the search leaves a lock point up to 1.77% from the band's centre.
     - minor
     - Keep at least 1.8% of fine range from vdda/2 to each assert level.
     - Ring bench figures ``held_fine_fast_pct`` and ``held_fine_slow_pct``.
     - passed: 2.3% or more on either side at every corner and crossing run (ring bench, extracted)

Review of the fourth landing
----------------------------

The landing with the drawn ring and the model over the rail range was read as a design review, and the plan was then extended by a drawn macro and a level-change mode for voltage scaling. A second reading of the extended plan against the built design found V6 to V12, and the plan and the new locked rows were changed before they were locked. V1 and V10 are met in part by this landing, which draws the five blocks on vdda and signs off the configurations side by side. The level-change mode (V2, V4, V6, V7) and the macro (V9) are not built yet and stand in ``signoff/pending`` under level_change and macro. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 31 7 24 20 13

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - Eight of the nine analog blocks simulate as schematics with estimated wire loads, so every margin carries an unmeasured layout penalty, and no GDS, LEF or extracted netlist of the IP exists.
     - serious
     - Draw every block with a locked row of its own, each judged alone, then place and wire the nine as one macro.
     - Each block's configuration and row; lock_extracted_macro; the main configuration with every block extracted.
     - passed in part: all nine blocks are drawn and judged in their own configurations, and the macro passes DRC, LVS and its LEF check and locks on the extracted macro at tt (lock_extracted_macro, clean-clone CI run of commit bd2ced1). outdiv's drawing misses its own row after four attempts (``outdiv:spec:select_runts`` in ``signoff/pending``), so the main configuration still simulates outdiv as its schematic
   * - V2
     - The loop loses lock when vcore moves 180 mV in less than about 20 us: in 5 us every corner drops lock four to six times and slips 104 to 358 cycles.
     - serious
     - A level-change mode that the software announces, stepping the band at the ramp's rate from what the logic has learned.
     - level_change_lock_drops, level_change_slips and the stretch row level_change_fast; ``make level-change``.
     - open (``level_change`` in ``signoff/pending``)
   * - V3
     - The 50 MHz spur reads -48.1 to -53.6 dBc over different windows of one run, and the row's figure is one window.
     - minor
     - Read the spurs over windows of whole divider cycles, take the worst and print the spread.
     - spur_50mhz and spur_100mhz, the worst of four windows of ten divider cycles from 1 to 2 us, with spur_50_spread_db and spur_100_spread_db printed; meas tests of the window reader.
     - passed at ff (-49.0 dBc at 50 MHz with 0.23 dB of spread and -50.8 dBc at 100 MHz with 0.80 dB at ff in the clean-clone CI run of commit f71ff87, whose loop bench timed out at tt and ss; -44.7 dBc with 13.9 dB of spread at tt from make loop in a fresh clone of commit ce28328 with the window reader added). The spread comes from the first window, where the loop is still settling (design note *Spur window and figure resolution*); its cause is not found
   * - V4
     - The plates of the clear bank bits creep for milliseconds after a band change, so a step lands 0.04 to 0.10% off its settled frequency.
     - minor
     - None to the design; the level-change budget counts the offset with each step.
     - The level-change rows; design note *Ring: creep of the off bank plates*.
     - open with the level-change mode
   * - V5
     - Eight more configurations run one after another would take CI past 30 minutes.
     - minor
     - Block benches of seconds a corner, and the configurations signed off side by side.
     - CI's wall and CPU time in the closing note.
     - open: the nine block configurations ended within the first 20 minutes of the clean-clone CI run of commit bd2ced1 and the macro's configuration, with its loop, within the first 35; the main configuration's rows took 4129 s of spec time and its faults ran past 78 minutes, so the budgets are missed (``ci_time_budget`` in ``signoff/pending``)
   * - V6
     - A level change crosses 8 to 17 bands, closer together than a fixed step spacing allows at ff.
     - serious
     - Space the band steps by each step's phase transient at the corner, count slips through the ramp and drop the lock flag on one.
     - level_change_slips and level_change_lock_drops.
     - open with the level-change mode
   * - V7
     - After a start, a search or a reset the logic knows one level only, so a first fast change has nothing to step from.
     - serious
     - The first change to each level is slow and records its band; a fast change before both ends are known is refused with a status bit.
     - The level-change rows after one slow change each way; a logic bench case.
     - open with the level-change mode
   * - V8
     - A hysteresis row under the ripple's peak-to-peak value passes a comparator that chatters.
     - serious
     - Lock the behaviour: one toggle of lo and of hi at each crossing with 4% of vdda of 100 MHz ripple on vctrl.
     - vwin row single_toggle on the extracted comparator.
     - passed (no extra toggle at tt, ss or ff with 77.3, 74.1 and 80.3 mV of ripple on the pin of the extracted comparator, on the extracted lpf, clean-clone CI run of commit f71ff87)
   * - V9
     - spice/elkdroopclock.spice holds ideal wire capacitors, which LVS of a macro refuses.
     - serious
     - No ideal element in the macro's schematic; the wires between blocks in an include of the benches, from the macro's extraction.
     - The macro's LVS; the main configuration's rows with the include.
     - passed: spice/elkdroopclock.spice holds block instances only, and the macro's LVS matches; every bench of the main configuration includes benches/top_wires.spice, written from the macro's extraction less the blocks' own, which the macro's configuration checks against a fresh one (clean-clone CI run of commit bd2ced1)
   * - V10
     - The drawn macro, its loop and eight block configurations would not fit CI when the configurations run one after the other.
     - serious
     - Sign the configurations off side by side, the macro's loop first, and measure each new bench before keeping it.
     - CI's wall and CPU time in the closing note.
     - open in part: the macro's configuration starts first and runs beside the others, but CI's wall and CPU time are missed (``ci_time_budget`` in ``signoff/pending``)
   * - V11
     - ``make loop``, the README's main command, stops on a fresh clone because its target does not build the model.
     - serious
     - Every README command builds what it needs, and CI runs ``make loop`` in a fresh clone of the tree.
     - .ci/run, which fails when ``make loop`` fails in the fresh clone.
     - passed in part: in a fresh clone ``make loop`` built every part and ran the loop bench, and in the clean-clone CI run of commit f71ff87 that bench timed out after 45 minutes beside the other simulations, which failed the run as it should; with the time-outs doubled it passed in the clean-clone CI run of commit 4902217
   * - V12
     - loop_edge fixes band 32, which at ss needs a 31 MHz reference and at ff a 62.3 MHz one.
     - minor
     - Take the corner's least-gain serving band at the held window's low edge, with a reference inside 44 to 56 MHz, and run it at ss, ff and both crossings by a make target.
     - model_agreement_low_edge at tt in CI; ``make loop-edge-points``, recorded in doc/notes/crossings.md.
     - passed (model_agreement_low_edge 3.60% at tt in band 31 with a 45.34 MHz reference in the clean-clone CI run of commit f71ff87; 4.07% at ss, 3.21% at ff, 4.59% at ss, -40 C and 2.87% at ff, 125 C from make loop-edge-points (doc/notes/crossings.md))

Review of the fifth landing
---------------------------

The landing with every block drawn and the macro assembled was read as a design review: the netlists and drawings of outdiv, div16 and outbuf, the macro's floorplan and pin table, the main configuration's table, the duty samples, the timeline of a CI run, the pending list and signoff/. The plan then gained outdiv's retimed select, a duty statistic and per-cluster instances, and a second reading of the revision against the built design found W6 to W9. ``make crossings`` on the drawn blocks added W10. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 31 7 24 20 13

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - The extracted outdiv gives 8 runts at tt, and at ss no change of the select pair reaches out, so the main configuration simulates outdiv's schematic and no row is judged on the drawn IP.
     - serious
     - The select reaches out through one falling-edge flop of ck for each path's enable, loaded in the count-00 cycle, with the synchroniser and decode at the counter's rate, drawn with shared diffusions and local li and metal1 wiring.
     - select_runts at tt, ss and ff on the extracted divider; the main configuration with outdiv extracted.
     - open: the retimed divider meets select_runts on its schematic at tt, ss and ff, and on drawing 5j at tt (0 runts), but not at ss (26) or ff (1); the main configuration still simulates outdiv's schematic (``outdiv:spec:select_runts`` in ``signoff/pending``)
   * - W2
     - Over 16 mismatch samples the duty's standard deviation at ss is 1.06 to 1.22 points and the mean less three of them 45.09%, with sample 16 the least at every corner.
     - serious
     - Find the device that sample 16 moves, size it for area and centre the nominal duty at ss.
     - duty_low_3sigma and duty_high_3sigma; ``make duty-64``, recorded.
     - passed: outbuf's first-stage NMOS (0.5 um, 44 mV of threshold sigma) set the least sample; with the first stage at 2.7/1.2 um and the second at 4.8/2.4 um the least of 16 samples is 48.43, 48.42 and 48.67% at tt, ss and ff and the mean less three standard deviations 48.17, 48.26 and 48.53% (clean-clone CI run of commit 5887473, outdiv schematic); ``make duty-64`` at ss, run before outdiv's retiming, gave a standard deviation of 0.50 point and 48.06% (doc/notes/duty-mismatch.md)
   * - W3
     - The fault wide_fine_slices reruns the model bench alone after the rows with its four sweep parts one at a time, about 9 minutes of one simulation at the end of CI.
     - minor
     - The parts stay four, and each starts while a core is idle.
     - CI's wall and CPU time in the closing note.
     - passed: the fault reran the model bench with its parts side by side, and the three faults took 223 s at the end of the clean-clone CI run of commit 5887473
   * - W4
     - A planted fault of the level-change logic caught by a model row would rerun the model bench at every corner.
     - serious
     - The fault is caught by the logic bench's level-change case, which has no corners.
     - The logic bench's fault entry.
     - open with the level-change mode (``level_change`` in ``signoff/pending``)
   * - W5
     - The README's results quote four runs of four commits, and its main table comes from a run with eight blocks schematic.
     - minor
     - One headline table from one clean-clone CI run of the drawn IP, the full table in the datasheet.
     - Reading the README against the run that it names.
     - passed: the README's results are one table from the clean-clone CI run of commit 5887473, and doc/margins.rst gives every row of the same run
   * - W6
     - With a ripple counter, the second bit on the drawn wiring at ss settles only in ck's low half, so a load qualifier decoded from it is itself a ck-rate path.
     - serious
     - The qualifier comes from a flop on ck's rising edge a cycle ahead, with no ripple bit on its path.
     - select_runts on the extracted divider at ss; the setup margin measured there.
     - open: built, and on drawing 5j at ss and 896 MHz the qualifier settles 565 ps after ck's rise and the enable flops' setup is missed by 37 ps, because the clock nets carry 48 to 66 fF (doc/notes/outdiv-layout.md)
   * - W7
     - outdiv has no reset and ck stops in OFF, so a power-up state with divide by 1 enabled passes the ring's fast start to the cluster.
     - serious
     - Static enable flops, cleared while en is low.
     - The select bench's start-up cases with the enables forced to each power-up state, and en falling while divide by 1 is set.
     - open in part: built, and the start-up and en cases pass on the schematic at tt, ss and ff and on drawing 5j at tt; at ff the clear raced the next rise of ck once (a 426.4 ps high)
   * - W8
     - With 16 samples the standard deviation is known to about 18%, so the 3-sigma point's one-sided 95% bound is the mean less 4.4 standard deviations.
     - serious
     - Budget a standard deviation of 0.9 point or less with the nominal at 49 to 51%, and record a 64-sample run at ss.
     - duty_low_3sigma and duty_high_3sigma in CI; ``make duty-64``, recorded.
     - passed: a standard deviation of 0.50 to 0.54 point at ss over 16 and 64 samples and the nominal at 49.1 to 50.7% at every corner, measured with outdiv before its retiming (doc/notes/duty-mismatch.md); the 3-sigma rows are met at every corner in the clean-clone CI run of commit 5887473 with the retimed outdiv's schematic
   * - W9
     - make signoff gives the main configuration the cores less two, one core on a 2-core machine, where CI would take about 130 minutes.
     - serious
     - The main configuration takes every core on four cores or fewer; the model bench reads fewer control points where a fit holds the held window's bandwidth and phase margin within 1% of the full sweep at every CI point.
     - CI's CPU time in the closing note.
     - open in part: the main configuration takes every core on four cores or fewer; the fitted seven-point sweep missed the 1% agreement at ss, ff and ff, 125 C (up to 1.36%), so CI keeps the full sweep (doc/notes/model-sweep-fit.md); the clean-clone CI runs of commits 5887473 and 352b0b2, with the same benches, took 38.2 minutes and 204.7 CPU-minutes and 50.9 minutes and 284.5 CPU-minutes on one 8-core machine (``ci_time_budget`` in ``signoff/pending``); no run on a machine of four cores or fewer was made
   * - W10
     - ``make crossings`` gives model_agreement 30.35% at tt with vdda 1.89 V and vcore 1.71 V, where the preset phase error happened to give a 63 mV step and the error was the start mismatch.
     - serious
     - Start the model from the transistors' state at release and give the phase step a stated size at every point.
     - model_agreement at the corners in CI, and at the crossings.
     - passed: with a 45 degree step the peak deviation is 181 to 365 mV at every point, and model_agreement is 3.42, 4.58 and 3.33% at tt, ss and ff (clean-clone CI run of commit 5887473) and 1.77 to 4.48% at the eight loop points of ``make crossings``, 3.54% where it read 30.35% (loop bench alone at each point, doc/notes/crossings.md); the ring and model benches of that target were not run again
   * - W11
     - At ss, -40 C, 1.71 V the drawn outdiv's out stops during select changes near 896 MHz, leaving clk_out low.
     - serious
     - The redraw of W1.
     - The select bench at that crossing, extracted.
     - open (``outdiv:spec:select_runts``)
