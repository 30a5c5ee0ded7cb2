elkdroopclock datasheet
=======================

elkdroopclock multiplies a 50 MHz reference by 16 for one core cluster. The loop is type I: a Schmitt receiver and a divide-by-16 feed a static CMOS XOR detector, whose output is filtered by a passive RC-RC ladder into the control voltage (vctrl) of a three-stage inverter ring. The ring and the output buffer run on the core rail (vcore), so a droop of that rail lengthens the clock period within a few cycles, long before the loop could pull it back. The other blocks run on the quiet analog rail (vdda). One ground serves both rails.

Operating range: vdda and vcore 1.71 to 1.89 V, -40 to 125 C, reference 44 to 56 MHz at 45 to 55% duty.

Loop
----

The block figures in this section and the next (detector gain, folds, filter poles, hysteresis, vbp) come from simulations of each block alone at the schematic level, in the designers' own decks at tt, ss and ff. The loop and block rows are in README.md with the runs that made them.

The detector gain is vdda/pi per radian (0.55 to 0.60 V/rad over the corners). With the reference's own duty on one input and 50% from the TSPC divider on the other, the XOR characteristic folds near 0 and 163 degrees, and the control window vdda/6 to 5 vdda/6 maps to about 30 to 150 degrees. The fine tuning has a negative slope (a higher vctrl adds capacitance), so the loop settles on the falling slope of the characteristic.

With hold high the detector passes the divided clock alone, so vctrl rests at vdda/2, the middle of the window. The band search measures each band's centre frequency there. After the search, hold falls and the loop pulls in from that band centre. A band is chosen so that the target lies within half a band step plus the count's resolution of its centre, which the fine range of at least 2.8% on each side covers.

The filter has two sections of 20 kohm with 0.72 pF and 60 kohm with 0.24 pF, each with a corner near 11 MHz, which puts the ladder's poles near 6 and 19 MHz at tt. R2 is three units of R1 in series, so the ratio holds over corners. The poles move to 4.5 and 14 MHz at high resistance and capacitance.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Rail
     - Design
   * - ref_rx
     - in out vdda vss
     - vdda
     - six-transistor Schmitt stage and an inverter; keeps the reference's sense; hysteresis 11 to 16% of vdda
   * - xor_pd
     - ref fb hold out vdda vss
     - vdda
     - hold gate on the reference input, an identical gate on the feedback input, a symmetric XNOR core and an output inverter of about 440 ohm
   * - lpf
     - in out vss
     - none
     - two RC sections, res_high_po_0p69 units and cap_mim_m3_1
   * - bias
     - en vbp vdda vss
     - vdda
     - vbp at 2/7 of vdda from seven equal res_high_po units, cut off and pulled to vdda when en is low, 3.2 pF of MIM decoupling
   * - ring
     - vctrl b0..b5 vbp ck vcore vss
     - vcore
     - three inverters (PMOS 64/0.3, NMOS 32/0.3 um) under a PMOS header of 320/0.3 um with its gate at vbp; on each ring node a 6-bit binary MIM bank switched by NMOS on b0 to b5, LVT fine slices on bits 2 to 5 and a base slice with vctrl on their gates; two-inverter tap buffer
   * - div16
     - ck div vdda vss
     - vdda
     - input buffer and four ripple TSPC toggle stages, each with its inverted output fed back; no reset; divides from 100 MHz to 4 GHz at every corner
   * - outdiv
     - ck s0 s1 out vdda vss
     - vdda
     - TSPC two-bit counter, selects sampled on the counter and accepted after two equal samples, code latches loaded while ck is low in count 00, NAND-NAND output with a matched divide-by-1 path; code 11 holds the output low; 130 transistors
   * - outbuf
     - in out vcore vss
     - vcore
     - four tapered inverters (NMOS 0.5 to 6.5 um, PMOS about 2.7 times) into the cluster's 100 fF, 50 to 65 ps edges

Changes from the published loop
-------------------------------

The loop is carried over from a student loop built at 0.5 um and 5 V near 10 MHz (Phase-Lock Loop (PLL) and Testing with LabVIEW, sections 3.4 to 3.8). That loop used an XOR detector, a passive RC filter and a wide-range CMOS VCO, and fell into harmonic false lock across the VCO's range (section 3.8).

.. list-table::
   :header-rows: 1

   * - Published loop
     - Here
     - Reason
   * - wide-range VCO that locked on harmonics
     - narrow fine range in each of 64 bands, band chosen by counting before the loop closes
     - the only lock point in reach is 16 times the reference
   * - XOR fed by the raw signals
     - feedback input at 50% duty from TSPC toggle stages
     - the XOR's gain and ripple depend on duty
   * - one RC pole, internal filter too weak
     - two RC sections on chip
     - the detector's ripple at twice the reference sets the spurs
   * - VCO gain unmanaged
     - fine slices in the bank's ratio hold the gain as a fixed fraction of frequency
     - a type I loop's bandwidth is proportional to the oscillator gain
   * - VCO on the quiet supply
     - ring and output buffer on vcore
     - the clock follows the cores' delay during a droop

Measured figures
----------------

The figures are kept in one table, in README.md, with the run that made each. The ring's supply sensitivity is high: a 90 mV droop stretches the period by 15.6 to 28.7% (droop bench, schematic, clean-clone CI run of commit 9c41a57), against the 4.5% that the plan assumed, because the lightly starved header and the fine slices (whose gates sit at a fixed vctrl while the ring's swing falls) both add to the inverters' own sensitivity. The droop row needs only 3%, but a slow rail change moves a band by the same amount (doc/design_review.rst, S1).

Control logic
-------------

The logic is not built yet. Besides the plan's sequencer, search, lock detector and watchdog, it must keep these rules, which came from the second review of the plan (doc/design_review.rst):

- In TRACK, when the detector phase nears the edge of the control window (a slow change of vcore or temperature), the band is stepped one code towards the centre while the loop stays closed.
- During START and SEARCH, outdiv is held at code 11, so the cluster never sees a trial band above its set frequency.
- When every trial of the search is rejected, the search ends on code 0 without comparing counts, so a reference beyond the fast end of the bank ends in CALFAIL.
- The clk_ref insertion delay against the clk_div sampling path is constrained in the flow, and the model applies the routed skew to its phase samples.
