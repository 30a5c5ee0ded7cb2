elkdroopclock datasheet
=======================

elkdroopclock multiplies a reference clock by 16 for one core cluster of a many-core accelerator on SKY130. The loop is type I. A Schmitt receiver (ref_rx) and a divide-by-16 (div16) feed a static CMOS XOR detector (xor_pd), whose output is filtered by a passive RC-RC ladder (lpf) into the control voltage (vctrl) of a three-stage inverter ring. The ring and the output buffer run on the core rail (vcore), so a droop of that rail lengthens the clock period within a few cycles, long before the loop could pull it back. An output divider of 1, 2 or 4 (outdiv) and an inverter buffer (outbuf) drive the cluster's clock into 100 fF. The other blocks run on the quiet analog rail (vdda), and one ground (vss) serves both rails.

Control logic on sky130_fd_sc_hd, clocked by the reference, starts the loop and chooses the ring's band by counting before the loop closes. While the loop runs it steps the band so that the lock point stays inside the guarded part of the control window, which a window comparator (vwin) watches. It flags lock, a lost reference and a calibration failure.

Operating range
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Range
   * - vdda, vcore
     - 1.71 to 1.89 V (1.8 V ± 5%)
   * - Temperature
     - -40 to 125 C
   * - Reference
     - 44 to 56 MHz (50 MHz nominal), duty 45 to 55%
   * - Ring clock (ck)
     - 704 to 896 MHz, 16 times the reference
   * - Output (clk_out)
     - the ring clock divided by 1, 2 or 4 (176 to 896 MHz), into 100 fF. The drawn output divider misses its select row at ss and ff and can stop at ss, -40 C, 1.71 V (Rows that stay unmet).

The design is judged at three corners. The ring's range and band overlap are also judged at two crossings of the specification's ranges, slow devices cold at low supply and fast devices hot at low supply. Further points, with the two rails apart and the passives skewed against the devices, are run outside CI by ``make crossings`` (Verification).

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdda and vcore
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.71 V
     - 125 C
     - high
   * - ff
     - ff
     - 1.89 V
     - -40 C
     - low
   * - slow and cold crossing
     - ss
     - 1.71 V
     - -40 C
     - high
   * - fast and hot crossing
     - ff
     - 1.71 V
     - 125 C
     - low

Changes from the published loop
-------------------------------

The loop is carried over from a student loop built on a 0.5 um, 5 V process near 10 MHz and characterised in Phase-Lock Loop (PLL) and Testing with LabVIEW. Its sections 3.4 to 3.8 cover the blocks that this loop keeps in kind: an exclusive-OR detector (section 3.4), passive RC low-pass filters (section 3.5), two CMOS VCOs (sections 3.6 and 3.7) and the closed loop (section 3.8). With VCO I and an external filter, once locked, the loop followed the reference from a lower limit of 2.1 to 2.6 MHz to an upper limit of 13.5 to 13.9 MHz over five chips, and it acquired lock again as the reference came back towards 10 MHz at 12.1 to 12.6 MHz from above and at 9.2 to 9.7 MHz from below (section 3.8, Table 2). With the wide-range VCO II it was hard to lock even at 10 MHz, and it locked on harmonics almost at random as the reference was swept (section 3.8).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Published loop
     - Here
     - Reason
   * - wide-range VCO II that locked on harmonics (sections 3.7 and 3.8)
     - a narrow fine range in each of 64 bands, the band chosen by counting div4 against the reference before the loop closes, and a flagged calibration failure when no band serves
     - the only lock point in reach is 16 times the reference
   * - XOR between the reference and the VCO output, with no divider (sections 3.4 and 3.8)
     - divide-by-16 of TSPC toggle stages, so the feedback input runs at 50% duty, and identical input gates on both detector inputs
     - the XOR's gain and ripple depend on the duty of its inputs
   * - one RC pole, whose internal version (50 kohm, 10 pF) levelled off too early, so the loop was tested with an external one of 100 kohm and 10 pF (sections 3.5 and 3.8)
     - two RC sections of res_high_po and cap_mim_m3_1 on chip
     - the detector's ripple at twice the reference sets the spurs, and the cluster offers no external part
   * - VCO I, whose curve is linear only from 1.5 to 2.5 V of input, its gain not managed (section 3.6)
     - fine slices on a base slice and bank bits 2 to 5, each a clip leg on a native switch whose capacitance grows with vctrl across the whole held window, and band steps from vwin and the logic that keep the lock point inside it
     - a type I loop's bandwidth is proportional to the oscillator gain
   * - VCO supply given no role
     - ring and output buffer on vcore, with a header bias that follows the PMOS threshold
     - the clock follows the cores' delay during a droop

Analog top
----------

The analog top (subcircuit elkdroopclock in spice/elkdroopclock.spice) wires the nine blocks. It is the macro's schematic for LVS, so it holds block instances only. The testbenches include benches/top_wires.spice in its place, a copy of the same subcircuits with one capacitor on every net between blocks. Each capacitor is the net's capacitance in the macro's extraction less what the blocks' own extractions hold on their pins, with coupling counted as if to ground. benches/top_wires.py writes the file from those extractions (``make wires``), and the macro's configuration fails when the committed copy differs from a fresh one. The file also defines ring_path, clock_path without outdiv and outbuf, and loop_alone, the top with ring_path, for the testbenches that time the ring or the loop alone. Its subcircuit clock_path groups bias, ring, outdiv and outbuf, with the ports vctrl, b0 to b5, en, s0, s1, ck, clk_out, vdda, vcore and vss in that order, and the duty and loop testbenches and the ring configuration's testbench drive it with div16 as the ring's second load. The droop testbench loads the ring's tap with div16's input buffer alone. The band, hold, enable and select inputs are static logic levels from the control logic's outputs. The pins below are in the order of the subcircuit's line.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - ref_in
     - in
     - reference from the pad
   * - b0 to b5
     - in
     - bank code (band[5:0]), b0 the least significant bit, code 0 the fastest band
   * - hold
     - in
     - forces the detector's reference input low
   * - en
     - in
     - enables bias, ring header and vwin, and clears outdiv's enables while low (ring_en)
   * - s0, s1
     - in
     - output divider select (odiv[0], odiv[1])
   * - clk_out
     - out
     - cluster clock on vcore
   * - ref_clk
     - out
     - received reference, to the logic's clk_ref
   * - div_clk
     - out
     - ring clock divided by 16, to clk_div and the detector
   * - div4
     - out
     - ring clock divided by 4, to the logic's band counter
   * - lo, hi
     - out
     - vctrl below or above the guarded window
   * - vctrl
     - in and out
     - control voltage, brought out for presets
   * - vdda, vcore, vss
     - supply
     - analog rail, core rail and the common ground

Loop
----

Detector
~~~~~~~~

xor_pd averages to vdda times the fraction of a reference period in which its inputs differ, so its gain is Kpd = vdda/π per radian (0.544 V/rad at 1.71 V, 0.602 V/rad at 1.89 V). The feedback input comes from the last toggle stage of div16 at 50% duty. The reference input carries the reference's own duty, so the characteristic is linear over 180 degrees less the duty error and flat at both ends (the folds). With a 45% reference it folds at 0 and about 162 degrees, and the control window maps to about 21 to 141 degrees of detector phase (30 to 150 degrees at 50%).

The fine tuning adds capacitance as vctrl rises, so the ring's gain is negative and the loop settles on the falling slope of the characteristic.

Windows
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Window
     - vctrl
     - Use
   * - control window
     - vdda/6 to 5 vdda/6
     - span of every band's tuning curve, used for acquisition and band overlap
   * - guarded window
     - 0.25 to 0.75 of vdda
     - where lock points are held, set by vwin's thresholds and the logic's band steps
   * - held window
     - lo_on_v to hi_on_v, about 0.22 to 0.77 of vdda
     - where TRACK leaves a lock point alone. Drift in temperature or vcore moves a lock point anywhere inside it, so the loop's gain is judged over all of it
   * - band centre
     - vdda/2
     - where vctrl rests with hold high, and where the band search measures each band

With hold high the detector passes the divided clock alone, so vctrl settles at vdda/2. After the search hold falls and the loop pulls in from the chosen band's centre. The plan sizes the fine tuning for at least 1.8% of frequency on each side of the band centre inside the guarded window, which is half the largest band step plus the 0.52% step of the search's count.

vwin's lo asserts as vctrl falls through lo_on_v and hi as it rises through hi_on_v, and only then does TRACK step the band. Between those assert levels a lock point stays where the reference, the temperature and vcore put it. The held window is therefore a little wider than the guarded window. bandwidth_min, bandwidth_max and phase_margin are judged over all of it and over the whole range of vcore, in every band that serves 704 to 896 MHz there, and random_jitter at every 800 MHz point inside it (Loop model).

Filter
~~~~~~

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Device
   * - R1
     - 20 kohm
     - one res_high_po_0p69 unit, 41.5 um long
   * - C1
     - 0.72 pF
     - cap_mim_m3_1, 18.8 um square
   * - R2
     - 60 kohm
     - three units of R1 in series, so the ratio holds over corners
   * - C2
     - 0.24 pF
     - cap_mim_m3_1, 10.8 um square

Each section has its corner near 11 MHz, which puts the ladder's poles near 6 and 19 MHz at tt. The detector's output resistance adds to R1 (440 ohm at tt, 604 at ss and 335 at ff, model bench in the clean-clone CI run of commit 1fc0cd7, schematic). The gates of the ring's fine switches and vwin's inputs hang on vctrl and add to C2, so the loop model fits the filter with both attached (design note *Model: least bandwidth at the typical corner*). The model bench fits the drawn filter as extracted, with its loads: at tt R1 19.1 kohm, C1 0.765 pF, R2 72.6 kohm and C2 0.390 pF with a 6.8% fit error, against 20.1 kohm, 0.747 pF, 64.1 kohm and 0.391 pF for the schematic filter (model bench in the clean-clone CI runs of commits f71ff87 and 1fc0cd7). The wiring of the drawn filter thus moved the least closed-loop bandwidth by -0.2 to +6.4% and the least phase margin down by 0.6 to 1.5 degrees at the corners and crossings (model bench in the same two runs). In scratch runs of the filter at the crossings and at the passive corners (design note *Blocks at the crossings*, schematic) the section corners moved between 8.5 and 14.0 MHz and the attenuation at 100 MHz between 34.7 and 42.9 dB.

Loop transfer
~~~~~~~~~~~~~

.. math::

   L(s) = \frac{K_{pd}\, 2\pi K_{vco}\, H(s)\, e^{-s\tau}}{N s},
   \qquad
   H(s) = \frac{1}{1 + s\,(R_a C_1 + R_2 C_2 + R_a C_2) + s^2 R_a C_1 R_2 C_2}

Here Ra is the detector's output resistance plus R1, τ the divider delay and N = 16. Kvco is the slope of the band's curve at the lock point in Hz/V. The bandwidth is the -3 dB frequency of N L/(1 + L), and the phase margin is read where \|L\| = 1. By the plan's hand calculation the closed loop reaches 1.0 MHz at 24 MHz/V with Kpd 0.544 V/rad and 4.0 MHz at 66 MHz/V with Kpd 0.602 V/rad, and the plan holds Kvco in the guarded window at 62 MHz/V or less.

The loop is designed from the gain of the extracted ring over the held window. The model bench measures each serving band's curve over the held window at both ends of the vcore range, and linearises the loop on a grid over that window and that range wherever the band runs inside 704 to 896 MHz (Loop model). With the native clip legs the closed-loop bandwidth stays between 1.21 and 3.10 MHz and the phase margin at 55.0 degrees or more at tt, ss, ff and both crossings, with vcore anywhere from 1.71 to 1.89 V (model on block figures of the extracted ring, clean-clone CI run of commit 1fc0cd7). The least bandwidth falls at vcore 1.89 V at every point. It lies within one vdda/64 step of the held window's low edge at ss and ff, 125 C, and of its high edge at ff and ss, -40 C. At tt it falls at 0.783 V in band 38, which serves 704 to 896 MHz only at 1.89 V. The greatest bandwidth and the least phase margin fall together at 1.71 V, or 1.74 V at ss, -40 C.

.. list-table::
   :header-rows: 1

   * - Point
     - Bandwidth (MHz)
     - Least at (band, vctrl, vcore)
     - Phase margin (deg)
     - Random jitter (ps)
   * - tt, 27 C, 1.8 V
     - 1.72 to 3.10
     - band 38, 0.783 V, 1.89 V
     - 59.5
     - 2.11
   * - ss, 125 C, 1.71 V
     - 1.40 to 2.85
     - band 22, 0.371 V, 1.89 V
     - 55.0
     - 2.35
   * - ff, -40 C, 1.89 V
     - 1.64 to 3.01
     - band 59, 1.429 V, 1.89 V
     - 65.5
     - 1.94
   * - ss, -40 C, 1.71 V
     - 1.90 to 3.05
     - band 26, 1.293 V, 1.89 V
     - 55.3
     - 1.87
   * - ff, 125 C, 1.71 V
     - 1.21 to 2.63
     - band 46, 0.408 V, 1.89 V
     - 66.6
     - 2.47

.. figure:: plots/bandwidth_held.png
   :width: 80%

   Closed-loop bandwidth at every judged point of the held window, at every vcore level from 1.71 to 1.89 V and in every band that serves 704 to 896 MHz there, at tt, ss and ff. Model on block figures of the extracted ring, model bench in the clean-clone CI run of commit 1fc0cd7, drawn by ``make plots`` with FROM set to that run.

.. figure:: plots/lock_tt.png
   :width: 80%

   vctrl of the transistor loop at tt, from the band that a search at vdda/2 finds, with hold released at 300 ns. Loop bench at tt on the extracted ring in the clean-clone CI run of commit 1fc0cd7, drawn by ``make plots`` with FROM set to that run.

Blocks
------

Each block is one subcircuit in a file of the same name under spice/, and each is a leaf cell of the signoff configuration. Every block is drawn, so the files hold kit devices only and the benches simulate the extracted wiring (Drawn blocks), except for outdiv, whose drawing misses its own row and which the main configuration still simulates as its schematic at the drawn sizes. Ports are listed in the order of the subcircuit's line.

.. list-table::
   :header-rows: 1
   :widths: 12 8 80

   * - Block
     - Rail
     - Function
   * - ref_rx
     - vdda
     - Schmitt-input receiver for the reference
   * - xor_pd
     - vdda
     - static CMOS XOR detector, whose hold input forces the reference input low
   * - lpf
     - none
     - two RC sections of res_high_po and cap_mim_m3_1
   * - bias
     - vdda
     - gate voltage of the ring's header, off when en is low
   * - ring
     - vcore
     - three inverters under a PMOS header, 6-bit MIM bank, fine slices on vctrl, tap buffer
   * - div16
     - vdda
     - four TSPC toggle stages, with div4 brought out for the logic's counter
   * - vwin
     - vdda
     - two comparators on vctrl against 0.25 and 0.75 of vdda
   * - outdiv
     - vdda
     - divide by 1, 2 or 4 with selects synchronised to ck, and code 11 holding the output low
   * - outbuf
     - vcore
     - inverter chain into the cluster's 100 fF

ref_rx
~~~~~~

A Schmitt stage of six transistors and one output inverter, which keeps the reference's sense. The thresholds sit at 0.58 and 0.43 of vdda at tt (design note *Blocks at the crossings*, scratch deck, schematic).

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - in
     - in
     - reference from the pad (ref_in)
   * - out
     - out
     - received reference, to xor_pd's ref input and to the logic as ref_clk
   * - vdda, vss
     - supply
     - analog rail and ground

xor_pd
~~~~~~

The reference input passes a hold gate, and the feedback input an identical gate with hold tied low, so both inputs see the same delay. The XNOR core is symmetric, with split pull-up pairs and mirrored pull-down pairs, and its output inverter drives about 440 ohm each way.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - received reference from ref_rx
   * - fb
     - in
     - div from div16, at 50% duty
   * - hold
     - in
     - forces the reference input low, so the output follows fb alone and vctrl rests at vdda/2
   * - out
     - out
     - detector output into lpf
   * - vdda, vss
     - supply
     - analog rail and ground

lpf
~~~

Two RC sections of res_high_po_0p69 units and cap_mim_m3_1, whose values are given under Filter.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - in
     - in
     - detector output
   * - out
     - out
     - control voltage (vctrl)
   * - vss
     - supply
     - ground of both capacitors

bias
~~~~

A diode-connected pfet_01v8 (0.42/0.3 um) from vdda to vbp carries the current of a res_high_po_0p69 resistor (3.5 um, about 2.5 kohm) from vbp to vss through an nfet switch. With en low the switch cuts the current and a pfet pulls vbp to vdda, so the header is off. vbp carries 3.2 pF of MIM. Header and bias below gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - en
     - in
     - enables the bias current (ring_en)
   * - vbp
     - out
     - gate of the ring's header, one PMOS gate-source voltage below vdda, or vdda while en is low
   * - vdda, vss
     - supply
     - analog rail and ground

ring
~~~~

Three inverters under a pfet_01v8 header (800/0.3 um) whose gate is vbp. Each pull-up is a 10/0.35 um pfet_01v8_lvt in parallel with a 44/0.3 um pfet_01v8, and each pull-down a 16/0.3 um nfet_01v8_lvt. Every ring node carries a fixed MIM, a 6-bit binary MIM bank switched to vss by nfet_01v8 on b0 to b5, and fine slices on a base slice and on bits 2 to 5. A two-inverter tap buffer drives ck. Ring and bias below describes the bank, the fine slices and the layout.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - vctrl
     - in
     - control voltage on the gates of the fine legs. A higher vctrl adds capacitance and slows the ring.
   * - b0 to b5
     - in
     - bank code, b0 the least significant bit. A high bit switches its MIMs onto the ring nodes, so code 0 is the fastest band.
   * - vbp
     - in
     - gate of the header, from bias
   * - ck
     - out
     - ring clock from the tap buffer, to div16 and outdiv
   * - vcore, vss
     - supply
     - core rail, which feeds the header and the tap buffer, and ground

div16
~~~~~

An input buffer and four ripple TSPC toggle stages without reset. The first stage is at 0.15 um for the full ring rate, and stages 2 to 4 at 0.3 um against leakage at ff, 125 C. div is buffered from the fourth stage and div4 from the second. Scratch runs divided correctly from 100 MHz to 2.0 GHz at tt and at the crossings (design note *Blocks at the crossings*, schematic).

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - ck
     - in
     - ring clock
   * - div
     - out
     - ck divided by 16 at 50% duty, to xor_pd's fb input and to the logic as div_clk
   * - div4
     - out
     - ck divided by 4, to the logic's band counter
   * - vdda, vss
     - supply
     - analog rail and ground

vwin
~~~~

Two continuous-time comparators on vctrl against taps of a 58-unit res_high_po_0p69 string. Each selects one of two taps (14 and 15, or 43 and 44 units up) with its own output, so the thresholds straddle 0.25 and 0.75 of vdda with a hysteresis of vdda/58. The low comparator has a regular PMOS pair in weak inversion with 130 fF of averaging on its first stage, and the high one a regular NMOS pair with an lvt mirror. vctrl sees gate load only. With en low every branch is off and lo and hi are low.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - vctrl
     - in
     - control voltage, gate load only
   * - en
     - in
     - enables both comparators and the string (ring_en)
   * - lo
     - out
     - high while vctrl is below the low threshold, near 0.25 of vdda
   * - hi
     - out
     - high while vctrl is above the high threshold, near 0.75 of vdda
   * - vdda, vss
     - supply
     - analog rail and ground

outdiv
~~~~~~

A two-bit TSPC counter, a static select synchroniser and decode at the counter's rate, and one static falling-edge flop of ck for each path's enable, of 259 transistors. The synchroniser reads s0 and s1 on every fall of count1, once every four ck periods, and a pair is taken when two readings agree. The enable flops load the decoded pair only at the fall of ck in count 00, when ck, count0 and count1 are all low, so every path's clock is low while an enable changes. Their load signal comes from a flop on the rise of ck a cycle ahead (high through count 01), passed by a latch that is open while ck is low. The output is a NAND with a matched divide-by-1 path.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - ck
     - in
     - ring clock
   * - en
     - in
     - the macro's en. Low clears the enable flops and sets the synchroniser to 11.
   * - s0, s1
     - in
     - select. s1 s0 = 00, 01 and 10 divide by 1, 2 and 4, and 11 holds the output low.
   * - out
     - out
     - divided clock, to outbuf
   * - vdda, vss
     - supply
     - analog rail and ground

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Event
     - Behaviour at out
   * - s1 s0 changes
     - the old division ends at the fall of ck in count 00, and the new one starts at the next rise of ck, 10 to 14 ck periods after the change (by the count, not a measured figure). On the drawn divider a change can end in runts at ss and ff, and out stopped at ss, -40 C, 1.71 V (select bench, extracted, Rows that stay unmet).
   * - a pair held for less than four ck periods
     - never taken
   * - en low, ck stopped low
     - low at once
   * - en falls while ck is high
     - low from the next fall of ck
   * - en falls while ck is low
     - low at once, and a fall late in the low half can cut the next high phase of divide by 1 (a 426.4 ps high at ff in ``signoff run signoff/outdiv.toml -j 2``, extracted)
   * - en rises
     - low until the pins have been read twice, 10 to 14 ck periods after ck starts

outbuf
~~~~~~

Four tapered inverters (NMOS 1.2, 2.4, 2.8 and 6.5 um, PMOS 2.7, 4.8, 7.5 and 17 um) drive the cluster's 100 fF from vcore. The first stage's NMOS sets the duty's spread under mismatch: at 0.5 um its threshold varies by 44 mV (one sigma) in the PDK's mismatch model, against 17 mV at 1.2 um, and one draw of it took the least duty at divide-by-1 to 45.8% at ss (design note *Duty at divide-by-1: mismatch*).

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - in
     - in
     - outdiv's output
   * - out
     - out
     - cluster clock (clk_out)
   * - vcore, vss
     - supply
     - core rail and ground

Drawn blocks
------------

All nine blocks are drawn: the ring and outbuf on vcore, the five quiet blocks (ref_rx, xor_pd, lpf, bias and vwin) and the two dividers (div16 and outdiv) on vdda. Each drawn block has its own klayout.db script, layout/BLOCK.py, built on the device primitives of layout/devices.py, and ``make gds`` writes build/gds/BLOCK.gds. Every bench of signoff/elkdroopclock.toml simulates the drawn blocks as Magic extracts them with their wiring capacitance, and the wires between them as the macro draws them (Macro). outdiv is the exception: its drawing passes DRC and LVS but misses its own row, so the main configuration simulates its schematic at the drawn sizes, and its wiring is seen only by its own configuration, the macro and benches/top_wires.spice.

Each drawn block is judged alone in its own configuration, signoff/BLOCK.toml, which runs DRC in the kit's KLayout deck and in Magic, LVS by Magic and netgen, and one short bench of the block's locked row on the extracted block. The bench drives the block from its real source and loads it with its real load, drawn and extracted. Where the source is the ring's tap, a copy of the tap buffer's four devices on vcore is driven by an ideal pulse, except in the div16 configuration, which runs the extracted ring itself.

.. list-table::
   :header-rows: 1
   :widths: 9 15 9 27 40

   * - Block
     - Outline (um)
     - Area (um2)
     - Row
     - Bench: source and load
   * - ref_rx
     - 5.20 x 7.55
     - 39
     - input_hysteresis, 100 mV or more
     - triangle from 0 to vdda and back in 1 us each way through 50 ohm, loaded by the extracted xor_pd
   * - xor_pd
     - 29.30 x 14.30
     - 419
     - hold_offset, 10 mV or less from vdda/2
     - hold high, ref from the extracted ref_rx, fb at 50 MHz and exactly 50% duty through a copy of div16's output stage, into the extracted lpf, averaged over whole reference cycles after 300 ns
   * - lpf
     - 46.30 x 19.96
     - 924
     - ripple_attenuation, 30 dB or more at 100 MHz
     - the extracted xor_pd with ref and fb in quadrature, so its output is a 100 MHz square at mid window, into the extracted ring (band 0, header off) and the extracted vwin, 100 MHz parts of in and out over the last four reference cycles
   * - bias
     - 40.28 x 46.74
     - 1883
     - header_overdrive, 0.5 V or more at every corner and at ss, -40 C, 1.71 V
     - the extracted ring in band 0 at vdda/2 with a copy of div16's input stage, the header's threshold read from a replica of the same size and bias
   * - vwin
     - 71.69 x 54.24
     - 3888
     - single_toggle, one toggle of lo and hi at each threshold crossing
     - vctrl through the extracted lpf from a 100 MHz square whose swing leaves 4.4% of vdda peak to peak on vctrl, ramped at 0.09 mV/ns through each threshold
   * - div16
     - 39.98 x 12.05
     - 482
     - miscounts_at_ring_top, none; divider_power, 1 mW or less at 800 MHz, tt
     - the extracted ring and bias in band 0 at the control voltage of the ring's fastest point for 64 periods of div, div into the extracted xor_pd; then the tap buffer's copy at 800 MHz for the power
   * - outdiv
     - 78.20 x 63.96
     - 5002
     - select_runts, no high or low time under 0.4 of a ck period through every change of the select pair
     - the tap buffer's copy at 896 MHz, the six ordered changes among divide by 1, 2 and 4 at eight phases of ck, then eight start-up runs with the enable flops forced to each power-up state and en falling at eight phases of ck, into the extracted outbuf and 100 fF
   * - outbuf
     - 9.75 x 9.85
     - 96
     - output_edge, 20 to 80% edges of 100 ps or less into 100 fF
     - the extracted outdiv at divide by 1 from the tap buffer's copy at 896 MHz, four rises and four falls after 19 ns

Every block has one ground, ties its n-wells to its supply (the low comparator's input pair in vwin sits in its own well on its tail) and its substrate to vss inside the cell, and labels its ports on metal in the top cell. The macro places some blocks mirrored (vwin, lpf, xor_pd and ref_rx) and turns outbuf by 270 degrees, so the edges below are those of the blocks as drawn. The control logic lies south of the macro, so the pins to and from it face south.

.. list-table::
   :header-rows: 1
   :widths: 12 12 26 14 36

   * - Block
     - Pin
     - Edge
     - Layer
     - Connects to
   * - ref_rx
     - in
     - west
     - metal1
     - ref_in
   * -
     - out
     - east
     - metal2
     - xor_pd ref
   * -
     - vdda, vss
     - north and south rails, full width
     - metal1
     -
   * - xor_pd
     - ref
     - west
     - metal2
     - ref_rx out
   * -
     - fb, hold
     - south
     - metal3
     - div16 div_clk, logic
   * -
     - out
     - east
     - metal3
     - lpf in
   * -
     - vdda, vss
     - north and south rails, labelled at the west end
     - metal2
     -
   * - lpf
     - in
     - west
     - metal2
     - xor_pd out
   * -
     - out
     - east
     - metal2
     - vctrl (ring, vwin)
   * -
     - vss
     - south rail, full width
     - metal1
     -
   * - bias
     - en
     - south, under the vdda rail
     - metal1
     - logic
   * -
     - vbp
     - east
     - metal2
     - ring vbp
   * -
     - vdda, vss
     - south rail and a rail under the MIM, labelled at the west edge
     - metal2
     -
   * - vwin
     - vctrl
     - east
     - metal2
     - lpf out
   * -
     - en, lo, hi
     - south
     - metal3
     - logic
   * -
     - vdda, vss
     - rails across the cell, labelled at the west edge
     - metal2
     -
   * - div16
     - ck
     - west
     - metal2
     - ring ck
   * -
     - div
     - east
     - metal2
     - xor_pd fb, logic (div_clk)
   * -
     - div4
     - south
     - metal3
     - logic
   * -
     - vdda, vss
     - north and south rails, full width
     - metal2
     -
   * - outdiv
     - ck, out, s0, s1
     - south
     - metal3
     - ring ck, outbuf in, logic
   * -
     - vdda, vss
     - a pair of rails in each of three bands, full width, labelled at the west edge
     - metal2
     -
   * - outbuf
     - in
     - west
     - metal2
     - outdiv out
   * -
     - out
     - east
     - metal3
     - clk_out
   * -
     - vcore, vss
     - north and south rails, full width
     - metal2
     -

.. figure:: plots/quiet_blocks_layout.png
   :width: 100%

   ref_rx, xor_pd, lpf, bias and vwin as drawn, side by side on one baseline, pictured by ``make layout-png``.

In the clean-clone CI run of commit f71ff87 every block configuration ended SIGNOFF PASS with these figures on the extracted blocks (limits above).

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - ss, -40 C, 1.71 V
   * - ref_rx input_hysteresis (mV)
     - 279.9
     - 207.3
     - 314.2
     -
   * - xor_pd hold_offset (mV)
     - 2.00
     - 5.89
     - 0.05
     -
   * - lpf ripple_attenuation (dB)
     - 43.8
     - 48.7
     - 39.1
     -
   * - bias header_overdrive (V)
     - 0.766
     - 0.826
     - 0.757
     - 0.561
   * - vwin single_toggle (extra toggles)
     - 0
     - 0
     - 0
     -

The clock path's blocks, and xor_pd with its bench driven by the drawn div16, gave these figures in the clean-clone CI run of commit 5887473, on the extracted blocks: div16, xor_pd and outbuf SIGNOFF PASS, and outdiv (drawing 5j, retimed select, with the start-up and en cases of the select bench) SIGNOFF OPEN on its row, which stands in signoff/pending. The shortest phases of outdiv at tt and ff are from ``signoff run signoff/outdiv.toml -j 2`` on the same drawing.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - div16 miscounts_at_ring_top (ring at MHz)
     - 0 (1282.8)
     - 0 (951.5)
     - 0 (1728.5)
   * - div16 divider_power (uW)
     - 179.2
     -
     -
   * - outdiv select_runts (runts)
     - 0, shortest high 565.3 ps, low 501.3 ps
     - 26, shortest high 351.9 ps
     - 1, a high of 426.4 ps after en falls
   * - outbuf output_edge (ps)
     - 58.4
     - 69.8
     - 51.3
   * - xor_pd hold_offset, drawn div16 on fb (mV)
     - 3.74
     - 7.42
     - 0.06

The vwin bench put 77.3, 74.1 and 80.3 mV of ripple on vctrl at tt, ss and ff, 4.3 to 4.4% of vdda. div16's last stage and output driver are sized so that div's duty lies within 0.06 point of 50% at every corner on the drawn divider (design note *div16: duty of div*), and with the whole drawn divider on fb the detector's held control voltage stays within 7.5 mV of vdda/2. The drawn outdiv (attempt 5j, retimed select on shared diffusions) extracts 1010 fF of wiring, of which 48 to 66 fF lie on each of its clock nets clk and clk_n. Its select changes meet select_runts at tt, but at ss its enables turn on too late for the next rise of ck, and at ss, -40 C, 1.71 V its output stopped during the select changes (select bench at 896 MHz, extracted; design notes *outdiv: drawn wiring stops the select path* and *Blocks at the crossings*).

The drawings follow a few rules that the extraction taught. A MIM's top plate is reached by one metal4 stripe, because Magic counts metal4 over capm as wiring to the bottom plate (design note *Ring layout: metal4 over the MIM top plates*), and nothing but the plates lies under a MIM. The detector's fb half is the mirror image of its ref half, so both inputs see the same geometry (design note *xor_pd layout*). vctrl enters vwin on a short metal1 column between its two input devices at the east edge, clear of every net that switches, because the first drawing carried 11.6 fF on vctrl with 5.1 fF to nodes that swing at a toggle, which broke the input capacitance and kick rows (design note *vwin: wiring on vctrl*).

Macro
-----

layout/elkdroopclock.py places the nine drawn cells and draws the wires between them and the macro's pins, and ``make gds`` writes build/gds/elkdroopclock.gds with its abstract, build/gds/elkdroopclock.lef. With outdiv's drawing 5j the outline is 223.80 by 200.46 um in the LEF, and the drawn shapes cover 222.05 by 200.46 um (44512 um2, 0.045 mm2, ``make build/gds/elkdroopclock.gds``), over the plan's 0.04 mm2, because outdiv is now the widest block of the clock path and sets the macro's east edge. ``signoff run signoff/elkdroopclock_macro.toml --only drc,lvs,lef`` passes on it. The logic's four tracks on the east edge pass outside outdiv's vss feed.

The ring sits in the middle. vwin lies under it, and lpf, xor_pd and ref_rx lie over it, with bias in the north-west corner beside the ring's vbp pin. The clock path stands east of the ring at its tap: div16 level with the ring's top, outdiv under it and outbuf under outdiv's output. vctrl runs on one metal3 line from vwin through the ring's fine-gate strip and past the lpf's output to the north edge, between two vss lines on metal3, and only the north row's vss and vdda straps cross it, on metal4. The bank bits leave the ring's west edge on metal2 and drop to the south edge on metal3 tracks west of vctrl, so no clock or bank wire crosses it outside the ring. Inside the ring it passes over the ring's own metal2 stubs of b0 to b2, b5, vbp and the supplies, as the ring's fine-gate strip does over b2 to b4. The supplies come in on three metal5 spines over the clock path, fed by metal4 straps from beside each block's rails. vcore feeds the ring and outbuf only, and the macro holds no decoupling.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 12 42

   * - Pin
     - Edge
     - Layer
     - Rail
     - Direction
     - Function
   * - ref_in
     - north
     - metal3
     - vdda
     - in
     - reference from the pad, into ref_rx
   * - vctrl
     - north
     - metal3
     - vdda
     - in and out
     - control voltage, for presets and observation
   * - vss, vdda, vcore
     - north
     - metal5
     -
     - supply
     - the spines' north ends, each 2 um wide; the spines run the macro's height
   * - en
     - south
     - metal3
     - vdda
     - in
     - bias and vwin enable
   * - b0 to b5
     - south
     - metal3
     - vdda
     - in
     - bank code, static levels
   * - hi, lo
     - south
     - metal3
     - vdda
     - out
     - vwin's outputs
   * - clk_out
     - south
     - metal3
     - vcore
     - out
     - cluster clock
   * - s0, s1
     - south
     - metal3
     - vdda
     - in
     - output divider select
   * - div_clk, hold, ref_clk, div4
     - south, east end
     - metal3
     - vdda
     - out, in, out, out
     - to and from the logic

A chip that places the macro must bring vdda and vcore in apart, on the spines' north ends, with one vss for both, and must put no decoupling on vcore near the macro, since the droop stretch is specified at the macro's pins. Each instance loads its reference with ref_rx's input, 8.4 um of gate width at 0.15 um, and 3.6 fF of the macro's own wire. The LEF marks every metal of the macro as obstructed but the pins, so a router keeps its own wires off vctrl.

The testbenches see the macro's wiring between blocks through benches/top_wires.spice (Analog top). The longest nets are the logic's clocks and controls, each about 30 fF (ref_clk 33.9, hold 34.7, div_clk 30.1, div4 21.4 and en 23.2 fF), and vctrl carries 27.0 fF against the lpf's picofarads.

signoff/elkdroopclock_macro.toml judges the macro: DRC in the kit's KLayout deck and in Magic, LVS of the whole macro against spice/elkdroopclock.spice and the blocks' files, the LEF, a check that benches/top_wires.spice equals one written from the present extraction, and the row lock_extracted_macro, the closed loop on the extracted macro at tt from band 23 (the band that the main configuration's search picks there), with vctrl preset at vdda/2 and the reference at an arbitrary phase. A planted fault joins vcore and vdda inside the macro, which its LVS must catch.

In the clean-clone CI run of commit bd2ced1 the macro's configuration ended SIGNOFF PASS (DRC, LVS, LEF, the wire include's check and the fault). The loop on the extracted macro locked at tt with a lock phase of 266.8 degrees, spurs of -52.5 dBc at 50 MHz and -56.8 dBc at 100 MHz and 6.80 mW, against 266.7 degrees, -48.9 and -52.3 dBc and 6.49 mW for the main configuration's loop at tt in the same run, which simulates outdiv as its schematic.

.. figure:: plots/macro_layout.png
   :width: 70%

   The macro as drawn by layout/elkdroopclock.py, pictured by ``make layout-png``.

Ring and bias
-------------

Bank and fine slices
~~~~~~~~~~~~~~~~~~~~

The bank's six bits hold 1, 2, 4, 8, 16 and 32 units on each node, each MIM in series with an nfet_01v8 switch sized for an on-resistance times capacitance under 20 ps. A higher code adds capacitance, so code 0 is the fastest band and code 63 the slowest. The fixed MIM (6.5 um square on each node) sets the fast end of the bank, so that band 0 at ss with vctrl at vdda/6 stays above 896 MHz on the extracted ring (row osc_high). It was 8.465 um in the schematic, which kept 10% of range above 896 MHz before the ring was drawn, and was reduced when the drawn ring ran at 0.83 of its bare schematic (design note *Ring: range of the extracted ring*).

Each fine slice is one clip leg: a native nfet_03v3_nvt, 0.7 um long, from the ring node to an island, with vctrl on its gate, and a MIM from the island to the slice's plate. The native threshold is -0.25 to 0 V over the corners, so the switch conducts while the node is below about vctrl plus 0.1 to 0.2 V, the island follows the node over that part of each cycle, and the capacitance that the leg adds grows with vctrl from the bottom of the held window at every corner. The threshold moves the curve but not its slope. The legs on lvt switches that the ring carried before added nothing below an lvt threshold of 0.39 to 0.57 V, so band 32 at tt fell to 5 to 10 MHz/V near 0.22 of vdda (design note *Ring: gain over the held window*). The switches are 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN noise in .noise at -40 C.

.. list-table::
   :header-rows: 1

   * - Slice
     - Native switch W (um), L 0.7 um
     - MIM side (um)
     - MIM's far plate
   * - base
     - 4.37
     - 2.73
     - vss
   * - bit 5
     - 5.61
     - 3.41
     - bit 5's plate
   * - bit 4
     - 2.86
     - 2.41
     - bit 4's plate
   * - bit 3
     - 1.38
     - 1.66
     - bit 3's plate
   * - bit 2
     - 0.66
     - 1.13
     - bit 2's plate

The legs on a bit's plate act only while the bit is set, so the fine group keeps about the same share of each band's capacitance. The sizes were chosen by the product of Kpd and Kvco over the held window in the serving bands at tt, ss, ff and both crossings, against about 13 and 40 V/rad times MHz/V, where the loop reaches 1 and 4 MHz (design note *Ring: gain over the held window*). On the drawn ring the ring bench reads the held window's gain as 24 to 54 MHz/V at tt and 28 to 54 MHz/V at ss, and at least 2.46% of fine range from vdda/2 to each held edge (ring bench on the extracted ring, clean-clone CI run of commit 1fc0cd7).

.. figure:: plots/ring_tuning_tt.png
   :width: 80%

   Frequency of the 64 bands at the nine vctrl points at tt, with 704 to 896 MHz shaded and the guarded window dashed. Ring bench at tt on the extracted ring in the clean-clone CI run of commit 1fc0cd7, drawn by ``make plots`` with FROM set to that run.

Layout
~~~~~~

layout/ring.py draws the ring from plain shapes with klayout.db, and ``make gds`` writes build/gds/ring.gds. The cell measures 92.3 by 88.8 um (8196 um2, ``signoff run signoff/ring.toml``). Three identical slices, one for each ring node, sit side by side at a 29.5 um pitch. Each slice holds its inverter above a column of MIMs, with the bank switches to the left of the column and the fine legs to the right. The header's 80 fingers run along the top, and the tap buffer sits to the right of the third inverter. The ring nodes n1, n2 and n3 run as equal-length metal2 tracks between vss shields, so every node sees the same wire and the same neighbours, and every bank bit has the same plate tab and via pattern, so the steps stay binary. Ports are labelled on metal in the top cell: b0 to b5, vctrl, vbp, vcore and vss on the left edge and ck on the right.

Each fine leg sits to the right of its bank MIM, its native switch drawn in thick oxide with the kit's native marker (design note *Ring: native clip legs drawn*). Each MIM of 2 um or more is reached by one 0.5 um metal4 stripe along its top edge, because Magic counts metal4 over a MIM's top plate as wiring to the bottom plate (design note *Ring layout: metal4 over the MIM top plates*). Extracted with capacitance only, each ring node carries about 64 fF of wiring (30 fF of it to vss) and vr about 180 fF (``signoff extract`` of the drawing before the fixed MIM was re-centred).

.. figure:: plots/ring_layout.png
   :width: 60%

   The ring as drawn by layout/ring.py, 92.3 by 88.8 um, pictured by ``make layout-png`` from layout/ring.py as of commit 2b28398.

signoff/ring.toml judges the drawing alone: DRC in the kit's KLayout deck and in Magic, LVS by Magic and netgen, and the row osc_high on Magic's extracted netlist with bias, div16, outdiv and outbuf as schematic (benches/ring_ends.sp). Every bench of signoff/elkdroopclock.toml simulates the extracted ring, with its fingers merged into multi-finger devices except the inverters' (design note *Ring: fingers in the extracted netlist*).

Header and bias
~~~~~~~~~~~~~~~

vbp sits one PMOS gate-source voltage below vdda, set by the bias current in the narrow diode. The header has the same length and threshold as the diode, so its overdrive is the diode's overdrive plus vcore minus vdda, and it follows the PMOS threshold over process and temperature. The narrow diode runs at high overdrive, which holds vbp near 0.1 V. The header is 800 um wide and drops about 25 mV at 800 MHz at tt. The fixed fraction of vdda that set vbp in the first bias left the header 0.13 V of overdrive at ss, -40 C, 1.71 V, where the ring could not reach its range.

The table below comes from a scratch transient of bias, ring and div16 (schematic, ngspice, band 0, vctrl at vdda/2, averaged from 15 to 30 ns) in the design note *Bias: header overdrive at slow and cold*. The overdrive is vcore minus vbp minus the header's threshold. The bias current comes from scratch operating points of the bias with the header alone, and the off current from an operating point with en low.

.. list-table::
   :header-rows: 1

   * - Condition
     - vbp (V)
     - Header threshold (V)
     - Header overdrive (V)
     - Bias current (uA)
     - Header current, en low
   * - tt, 27 C, 1.8 V
     - 0.082
     - 0.952
     - 0.766
     - 32
     - 3.4 nA
   * - ss, 125 C, 1.71 V
     - 0.086
     - 0.798
     - 0.826
     - 27
     - 17 nA
   * - ff, -40 C, 1.89 V
     - 0.081
     - 1.052
     - 0.757
     - 38
     - 2.7 nA
   * - ss, -40 C, 1.71 V
     - 0.057
     - 1.092
     - 0.561
     - 21
     - 2.0 nA
   * - ff, 125 C, 1.71 V
     - 0.091
     - 0.754
     - 0.865
     - 37
     - 0.84 uA

Supply sensitivity
~~~~~~~~~~~~~~~~~~

The header's gate is referenced to vss, so a droop of vcore lowers the header's overdrive by the full droop, as it lowers the inverters' drive. The header drops so little of the supply that it adds only a small part of the ring's sensitivity, and the inverters set the rest.

The static drops below come from scratch runs of bias, ring and div16 in the design note *Ring: supply sensitivity* (schematic, vctrl at vdda/2, a band near 800 MHz at each condition), with vcore at its nominal value and 90 mV lower. The second figure shorts the header and so gives the inverters' part alone. The difference is the header's part.

.. list-table::
   :header-rows: 1

   * - Condition
     - Band
     - Drop, whole ring (%)
     - Drop, header shorted (%)
     - Header's part (points)
   * - tt, 27 C, 1.8 V
     - 27
     - 9.32
     - 9.06
     - 0.26
   * - ss, 125 C, 1.71 V
     - 9
     - 9.12
     - 8.93
     - 0.19
   * - ff, -40 C, 1.89 V
     - 52
     - 8.84
     - 8.54
     - 0.30
   * - ss, -40 C, 1.71 V
     - 14
     - 13.18
     - 12.74
     - 0.44
   * - ff, 125 C, 1.71 V
     - 34
     - 8.48
     - 8.29
     - 0.19

The inverters' share is highest at ss and -40 C, where the regular-threshold part of the pull-ups has the least overdrive. That part is kept because an all-lvt ring spread 2.21 to 1 in speed from ff at -40 C to ss at 125 C, which would need a bank span near 3.1 and band steps of about 3%. The mixed pull-ups spread 1.96 to 1 (design note *Ring: speed spread of an all-lvt ring*, scratch runs at half the present widths, schematic).

The droop testbench's stretch runs about 1.1 times the static drop. The specification asks for a stretch of 3% or more, and the stretch is held at 15% or less because the band steps in TRACK follow a slow rail change only up to that rate. With the extracted ring the droop testbench's stretch at the three corners and both crossings is given by the rows droop_stretch, droop_stretch_ceiling, droop_stretch_ss_cold and droop_stretch_ff_hot under Measured figures, and it is greatest at ss, -40 C, 1.71 V, nearest the ceiling. The static drops above were measured before the bank and its switches were enlarged by 6%, the fixed MIM reduced by 3% and the fine legs replaced. The native legs raised the stretch at ss, -40 C, 1.71 V from 14.97 to 15.04%, because a smaller swing keeps each leg's MIM on its node for more of the cycle, so the lvt share of each pull-up was widened from 8 to 10 um and the regular share narrowed from 48 to 44 um. The stretch there fell to 14.45% (droop bench on the extracted ring, clean-clone CI run of commit 1fc0cd7, and design note *Ring: droop stretch at ss, -40 C, 1.71 V with the native legs*).

Control logic
-------------

The top module is elkdroopclock_ctrl. The sequencer and the register port run on clk_ref. A Gray counter runs on div4 and the watchdog on clk_div, so both keep working where a flop on clk_ref would alias or stop.

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - reference clock, from ref_clk
   * - clk_div
     - in
     - ring divided by 16, clocks the watchdog and gives the phase pattern
   * - div4
     - in
     - ring divided by 4, clocks the band counter (up to 270 MHz while the search tries fast codes)
   * - lo, hi
     - in
     - vwin outputs, asynchronous
   * - rst_n, pg, en
     - in
     - reset, power good and enable. Each puts the logic in OFF at once when low.
   * - addr[2:0], wdata[7:0], we
     - in
     - register port, synchronous to clk_ref
   * - rdata[7:0]
     - out
     - register read data, combinational from addr
   * - band[5:0]
     - out
     - bank code to b0 to b5
   * - hold
     - out
     - to the detector's hold input
   * - ring_en
     - out
     - to en of the analog top, gated by pg and en directly
   * - odiv[1:0]
     - out
     - outdiv select, 11 holds clk_out low
   * - locked, cal_fail, ref_lost
     - out
     - status flags. ref_lost comes from the clk_div domain.

Registers
~~~~~~~~~

CTRL and BAND reset with rst_n alone, so the band preset and the divider setting can be written while en is low. STATUS and the COUNT registers follow the sequencer and clear while rst_n, pg or en is low.

.. list-table::
   :header-rows: 1
   :widths: 8 12 56 10 8

   * - Address
     - Name
     - Bits
     - Access
     - Reset
   * - 0
     - CTRL
     - 1:0 output divider setting (a write of 11 is refused and the old value kept). 2 restart, a one-cycle pulse that reads 0.
     - read, write
     - 00
   * - 1
     - BAND
     - 5:0 preset when written, current band when read (the preset while in OFF)
     - read, write
     - 0
   * - 2
     - STATUS
     - 0 locked, 1 searching, 2 cal_fail, 3 ref_lost (synchronised), 4 lo, 5 hi
     - read
     - 0
   * - 3
     - COUNT_LO
     - 7:0 of the last window's div4 count, from a search trial or a lock window
     - read
     - 0
   * - 4
     - COUNT_HI
     - 1:0 holds bits 9:8 of that count
     - read
     - 0

States
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 6 32 16 6 18 12

   * - State
     - Code
     - Entered when
     - band
     - hold
     - odiv
     - ring_en
   * - OFF
     - 0
     - rst_n, pg or en low
     - preset
     - 1
     - 11
     - 0
   * - START
     - 1
     - the first clk_ref edge after the reset's release, three edges after the last of rst_n, pg and en rises
     - preset
     - 1
     - 11
     - 1
   * - SEARCH
     - 2
     - START done (16 cycles), restart, or 8 windows in a row without lock
     - trial codes
     - 1
     - 11
     - 1
   * - TRACK
     - 3
     - search done
     - searched, then stepped
     - 0
     - 11 until the first lock, then CTRL
     - 1
   * - CALFAIL
     - 4
     - a band step past code 0 or 63, or the eighth window without lock at an end code with the count pointing out of the bank
     - held
     - 1
     - 11
     - 1

CALFAIL is left by restart (to SEARCH) or by rst_n, pg or en falling.

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Constant
     - Value
     - Use
   * - START_CYCLES
     - 16
     - reference cycles in START for the bias and the ring
   * - SETTLE_CYCLES
     - 4
     - cycles after a trial code is set before counting starts
   * - TRIAL_CYCLES, TRIAL_TARGET
     - 48, 192
     - search window and its div4 count at the target
   * - WINDOW_CYCLES, WINDOW_TARGET
     - 32, 128
     - lock window and its div4 count at lock
   * - FILTER_CYCLES
     - 16
     - cycles that lo or hi must hold before a band step
   * - REST_CYCLES
     - 32
     - rest of the lock tests after a band step
   * - STEADY_CYCLES
     - 64
     - cycles of unchanged phase pattern that lock needs
   * - UNLOCKED_WINDOWS
     - 8
     - windows without lock before a new search or CALFAIL
   * - QUIET_CYCLES
     - 16
     - clk_div cycles without an edge of the divided reference before ref_lost is set
   * - RETURN_EDGES
     - 4
     - edges of the divided reference before ref_lost clears

Band search
~~~~~~~~~~~

The search is a successive approximation over band[5:0], bit 5 first, so the first trial is code 32. Each trial sets its code, waits 4 cycles and counts div4 over 48 reference cycles, which gives 192 at the target. A higher code is slower, so a count of 192 or more keeps the bit. A trial takes 52 cycles, and the search takes six trials and one cycle to choose, 313 cycles in all. Because hold is high, each count measures a band's centre.

The search ends on whichever of the last kept and the last rejected codes counted nearer 192, the kept one on a tie. When every trial is rejected it ends on code 0, and when every trial is kept on code 63, so a reference beyond either end of the bank ends on an end code, from which TRACK enters CALFAIL.

The counter is a 10-bit Gray counter on div4. Its code is sampled through two clk_ref flops and decoded, and a window's count is the difference of two samples. Counting div4 rather than clk_div avoids sampling a clock at its own frequency and cuts the count's step from 1.56% to 0.52% in a 48-cycle window. The widest window, 48 cycles of a 44 MHz reference with div4 at 270 MHz, counts 295.

Tracking and lock
~~~~~~~~~~~~~~~~~

In TRACK the loop is closed and div4 is counted over contiguous 32-cycle windows (128 at lock). The lock flag is set at the end of a window when that window and the one before it both read 127 to 129 and the phase pattern has not changed for 64 cycles. The phase pattern is clk_div sampled at the rising and the falling edge of clk_ref. A slow slip that keeps the counts at 127 or 128 changes the pattern instead.

Once the loop is locked, any of these drops the flag:

- a window two or more counts off
- the third window in a row one count off on the same side
- a change of the phase pattern

A window one count off on alternate sides is kept, because a div4 edge that sits on the sampling edge reads +1 in one window and -1 in the next. After a drop the loop relocks in its band without a search. Eight windows in a row without lock start a new search. At code 0 with a count under 127, or at code 63 with a count over 129, the eighth window enters CALFAIL instead, because far outside the bank the detector only beats and neither lo nor hi holds.

When lo has been set for 16 cycles the band steps one code faster (band - 1), and when hi has, one code slower (band + 1). The loop stays closed. The window in progress is dropped, and for 32 cycles no window is counted and the loss-of-lock tests rest, because a step can move the lock point by more than the guarded fine range and the phase takes time to settle (design review, T5). The next step can follow at the end of the rest. A step past code 0 or 63 enters CALFAIL.

The output divider stays at 11 through START and SEARCH and in TRACK until the first lock, so the cluster never sees a trial band or the pull-in. It then follows CTRL.

Watchdog
~~~~~~~~

The watchdog samples the reference divided by 4 on clk_div. After 16 clk_div cycles without an edge it sets ref_lost, which clears locked and holds the window logic in reset. The band stays where it was because the clk_ref side stops with the reference. When the reference returns, ref_lost clears after four edges of the divided reference (eight reference cycles), and the window logic is released two cycles later, so the window that spans the gap is not counted. ref_lost also clears when rst_n, pg or en falls. The divided reference toggles slower than clk_div for every band and every reference from 44 to 56 MHz.

Clock domains and resets
~~~~~~~~~~~~~~~~~~~~~~~~

Every reset is asserted at once and released through a two-flop reset synchroniser on its own clock. Each crossing passes through a two-flop synchroniser.

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - To
     - Through
   * - rst_n
     - pin
     - clk_ref (registers)
     - register_reset
   * - rst_n, pg, en
     - pins
     - clk_ref, clk_div, div4
     - run_reset, div_reset, div4_reset
   * - ref_lost
     - clk_div
     - clk_ref (windows and lock)
     - window_reset
   * - ref_lost
     - clk_div
     - clk_ref (STATUS)
     - ref_lost_sync
   * - Gray count, 10 bits
     - div4
     - clk_ref
     - div4_sync
   * - clk_div
     - ring
     - clk_ref, rising and falling
     - div_rise_sync, div_fall_sync
   * - lo, hi
     - vwin
     - clk_ref
     - window_sync
   * - reference divided by 4
     - clk_ref
     - clk_div
     - ref_sync, in the watchdog

Logic flow
~~~~~~~~~~

The logic is synthesised, placed and routed by the kit's stock OpenROAD-flow-scripts for sky130hd (``make flow``), with Yosys reading ``rtl/*.sv`` through read_slang. The flow repairs and times two corners: ss at 100 C and 1.60 V, and ff at -40 C and 1.95 V. Both lie beyond the specification's supply range, while the slow Liberty's 100 C is under the specification's 125 C because the kit ships no slower one. The timing carries a 5% derate, early and late, on cells and nets, a clock uncertainty of 0.2 ns for setup and 0.05 ns for hold, and a hold repair margin of 0.05 ns. The port budgets count from the mean clk_ref and clk_div arrival of the built tree.

.. list-table::
   :header-rows: 1

   * - Clock
     - Period
     - Source
   * - clk_ref
     - 17.9 ns (56 MHz)
     - reference, highest frequency
   * - div4
     - 3.7 ns (270 MHz)
     - ring divided by 4 while the search tries the fastest codes
   * - clk_div
     - 17.9 ns (56 MHz)
     - ring divided by 16

Each crossing keeps a bound in place of a timing check. The lo, hi, rst_n, pg and en inputs and the ring_en output are held to 3.0 ns, and the watchdog's crossings in both directions to 5.0 ns, without the clock latencies and without hold checks. The Gray count's bounds keep both trees' latencies, so every bit reaches its sampling flop between 1.0 ns before and 2.0 ns after that flop's clk_ref edge and the bus skew stays under one div4 period. The phase pattern's bounds hold the clk_ref insertion delay within about 1 ns of clk_div's arrival at the two samplers, inside the 1.5 ns that separates a reference edge from a clk_div edge at the ends of the control window at 56 MHz (design review, S5).

The figures below come from the flow bench (``signoff sim signoff/elkdroopclock.toml flow``) on the routed layout with the parasitics that the flow extracts, worktree commit b7aad7b. The slack is the worst of every path group at each corner. The derate is read back as the ratio of a register path's arrival with and without it. The power is that of a separate OpenROAD session on the flow's final database and parasitics with the tt, 25 C, 1.80 V Liberty, at clk_ref and clk_div of 50 MHz and div4 of 200 MHz. Its activity is OpenSTA's propagation from 0.1 transitions a clk_ref cycle on every data input, which is an estimate, since no simulated workload is annotated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - flow.route_violations (after detailed routing)
     - 0 max
     - 0
   * - flow.antenna_violations
     - 0 max
     - 0
   * - flow.setup_slack_slow_ns
     - 0 min
     - 0.3426
   * - flow.hold_slack_slow_ns
     - 0 min
     - 0.1318
   * - flow.setup_slack_fast_ns
     - 0 min
     - 0.8120
   * - flow.hold_slack_fast_ns
     - 0 min
     - 0.0626
   * - flow.derate_pct
     - 5 min
     - 5.000
   * - flow.power_mw (logic_power)
     - 20 max
     - 1.571

The worst setup path is the div4 counter's carry into its top bit at the slow corner (design note *Flow: the div4 counter missed 270 MHz at the slow corner*), and the worst hold path is the removal check of a reset release in the clk_div domain at the fast corner. With the analog blocks' 6.30 mW (loop bench at tt on the extracted ring, clean-clone CI run of commit 1fc0cd7), the IP draws 7.87 mW at tt against the 20 mW goal. The routed block is 164 by 164 um with 12,163 um2 of cells (47% of the core), and one run of the flow takes 6.9 minutes and 10.4 CPU-minutes on two threads.

The clock tree figures at the sampling flops are the ones flow/clock_tree.txt holds for the loop model. Insertion is the clk_ref arrival at the flop's clock pin, and arrival is clk_div's arrival at the phase-pattern samplers' D pins, both from their ports, early and late with the derate. The sample skew is the insertion minus the arrival, so a positive value means that the flop samples clk_div later than the detector sees the reference edge. The count skew is the spread over the ten count samplers of each bit's arrival from its div4 edge minus its sampler's insertion, and the file keeps the worse corner's. The flow bench fails when these figures move more than 5 ps from the committed file.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - slow
     - fast
   * - clk_ref insertion at the phase-pattern samplers
     - 0.769 to 0.933
     - 0.308 to 0.374
   * - clk_ref insertion at the count samplers
     - 0.837 to 0.933
     - 0.334 to 0.374
   * - clk_div arrival at the phase-pattern samplers
     - 0.493 to 0.580
     - 0.189 to 0.224
   * - sample skew at the phase-pattern samplers
     - 0.194 to 0.435
     - 0.086 to 0.182
   * - count skew
     - 0.414
     - 0.141

Loop model
----------

The loop model is an event-driven C++ simulator built around the Verilated control logic. Between events every analog quantity follows a known law, so the simulator jumps from one event to the next without a time step. Events are reference edges, ring rising edges, the delayed divider edges, detector transitions, vwin crossings and the corners of a vcore ramp or droop. The logic is evaluated at every clk_ref, clk_div and div4 edge.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Model
   * - detector
     - output u at pd_high_v while (ref and not hold) differs from div, and at pd_low_v otherwise, through the detector's output resistance
   * - filter
     - the ladder driven by u through Ra = Rpd + R1, advanced in closed form between events (two real poles)
   * - ring
     - f = F_L(vctrl) + (F_H(vctrl) - F_L(vctrl)) (vcore - V_L)/(V_H - V_L), the straight line in vcore through the band's curves F_L and F_H measured at the lower and higher vcore levels V_L = 1.71 V and V_H = 1.89 V, each curve a monotone cubic through its points and linear beyond them. The line is extended beyond the levels, as in a droop, and Kvco is the same line through the two curves' slopes
   * - ring phase
     - the integral of f along the exact vctrl trajectory, a ring edge at every whole cycle, found by Gauss-Legendre sub-steps and a root find
   * - dividers
     - div toggles every 8 ring edges and div4 every 2, each after its measured delay
   * - vwin
     - lo and hi set and cleared at the measured thresholds, so the hysteresis is kept
   * - output divider
     - divide by 1, 2 or 4, or low at code 11. A new select takes effect at a ring edge while the output is low.

The filter's state obeys

.. math::

   C_1 \dot v_1 = \frac{u - v_1}{R_a} - \frac{v_1 - v_2}{R_2}, \qquad
   C_2 \dot v_2 = \frac{v_1 - v_2}{R_2}, \qquad v_{ctrl} = v_2

and the linearised loop at a lock point is L(s) of the Loop section with Kpd = (pd_high_v - pd_low_v)/π and Kvco the slope of the band's curve at the lock point's vctrl and vcore. Bandwidth and phase margin are computed from L(s) at every point of a vdda/64 grid across the held window, from lo_on_v to hi_on_v, at every vcore from V_L to V_H in 30 mV steps, in every band whose frequency lies inside 704 to 896 MHz at that point, and at every lock point that the cases reach. The worst of each is printed with its band, vctrl, vcore and Kvco. A band judged over the held window must have points across it at both levels as close as the fine pass below takes them, so that a scaled curve is never judged, and the model refuses a table in which it has not.

The model testbench takes its parameters from block simulations at the same corner. vwin's thresholds come first, from a slow ramp, because lo_on_v and hi_on_v bound the held window. The band curves come from two passes of ring sweeps at the corner's vdda:

- a coarse pass of every band at lo_on_v, vdda/2 and hi_on_v at the lower level, in which bands no more than eight codes apart, 0 and 63 among them, are read once more at vdda/2 at the higher level
- a fine pass of the serving bands, those that run inside 704 to 896 MHz somewhere in the held window at some vcore of the grid above, at equally spaced points from 1 mV below lo_on_v to 1 mV above hi_on_v, no more than vdda/16 apart, at both levels

Each band runs in one transient with vctrl stepped from a stiff source and the ring's tap loaded by div16's input buffer alone. The first point of a band is read after 24 ns (three time constants of the header's bias) and four periods, every later point 4 ns after its vctrl step or 40 ns after a step between the levels, and every point is the mean of at least 8 whole periods. The fine pass's points replace all of the coarse pass's points of a band at the same vcore. A band outside the fine pass keeps its three points at the lower level, and its curve at the higher level is the lower one scaled by the ratio of the two levels at vdda/2, interpolated between the bands where that ratio was measured.

The other figures are taken at the centre band, the band nearest 800 MHz at vdda/2 and the corner's vcore. They are the detector's levels and output resistance loaded by the filter, the filter's AC transfer loaded by vwin and by the stopped ring, fitted to R1, C1, R2 and C2, and the divider delays. The delays come from a deck of their own, in which the ring at the centre band drives the whole div16 with vctrl at vdda/2, run at a 10 ps step and read from 20 to 110 ns. Each delay of div and div4 is traced from the ring's rising edge through every toggle stage of div16 with the chain delay of meas (``meas delay``), so that a delay longer than one ring period is read in full and not modulo that period. The measure fails when the consecutive edges of a stage do not come from consecutive clocking edges of the stage before it. The model testbench's cases are these.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figures
     - Case
   * - lock_cases, lock_misses, lock_time_max_us
     - presets 0, 8 to 56 and 63 against 44 to 56 MHz in 0.25 MHz steps, 45% reference duty. A case counts as locked when the flag is set within 30 us and then holds for 2 us with no slip.
   * - bw_min_mhz, bw_max_mhz, pm_min_deg, each with its band, vctrl, vcore and Kvco
     - the linearised loop over the held window and the vcore grid in every serving band, and at every lock point reached
   * - rj_ps, rj_band, rj_vctrl_v, rj_vcore_v
     - the jitter estimate at the 800 MHz point of every band that reaches 800 MHz inside the held window, at both vcore levels and at the corner's vcore, the worst of them
   * - kvco_lock_min_mhz_per_v, kvco_lock_max_mhz_per_v, lock_phase_min_deg, lock_phase_max_deg, lock_vctrl_min_v, lock_vctrl_max_v
     - oscillator gain, detector phase (folded into 0 to 180 degrees) and vctrl at those lock points
   * - droop_slips, droop_slips_centre, droop_searches, droop_relock_max_us, droop_relocked
     - a 90 mV, 100 ns droop with 2 ns edges at the centre of the 50 MHz band, at the lock points of lowest and highest vctrl, and at both edges of the held window in the serving band of least gain
   * - held_start_misses
     - the starts at the held window's edges, 0.02 of vdda inside lo_on_v and hi_on_v, each reached by locking at the band's centre and walking the reference in 200 steps of 0.05% a microsecond. A start that steps the band, drops lock, slips or ends more than 0.004 of vdda from its target counts
   * - rail_drift_lock_drops, rail_drift_slips, rail_drift_band_steps, rail_drift_locked
     - locked at 800 MHz with vcore at 1.71 V, then vcore ramped to 1.89 V over 50 us and back over 50 us, and the same ramp from the held window's edges, from 1.71 V up at the high edge and from 1.89 V down at the low edge, so that each ramp pushes vctrl out through its own edge, each in the band of least gain or, where that band needs a reference outside 44 to 56 MHz at the start, the nearest band that does not
   * - skew_cases, skew_misses
     - the lock points of lowest and highest vctrl and the held window's edges, each with 45% and 55% reference duty and held for 256 reference cycles, and the rail drift, each at the least and the greatest sample skew

The phase-pattern flops of the routed logic see clk_ref later than the detector does, and clk_div later than the divider drives it. The model reads the least and greatest of the difference (the sample skew, clk_ref at the flops' clock pins minus clk_div at their D pins) from the clock-tree file of the logic's flow. It applies the skew to the logic's own clock inputs by delaying clk_ref for a positive skew and clk_div and div4 for a negative one, and runs the lock matrix, the droop cases and the rail drift at the greatest skew. The model has no jitter and no flop aperture, so a steady lock holds even with a sample picoseconds from a clk_div edge. The rail drift, whose band steps sweep the lock phase over the guarded window, is the case that can fail. The routed logic gives a skew of 0.086 to 0.435 ns over the flow's slow and fast corners (flow/clock_tree.txt, written by the flow bench), and the row sample_skew_misses holds it under Measured figures. Before the flow was built, a provisional -0.5 to +1.5 ns held every skew case at tt, ss and ff (model testbench at each corner, extracted ring, worktree commit b6dd348), and on those runs' parameters the rail drift held from -0.75 to +1.5 ns at tt, -1.0 to +1.5 ns at ss and -1.0 to +1.75 ns at ff (design note *Model: sample skew at the ends of the guarded window*).

The model is compared with the transistors in the loop testbench. The testbench measures its band's curve on the model testbench's sweep deck at the corner's vcore alone, at 1/6, 1/4, 3/8, 1/2, 5/8, 3/4 and 5/6 of vdda, with the ring settled for 300 ns before the first point and 200 ns at each later one, and takes the other figures at that band as the model testbench does. The transistor loop holds for 300 ns, and the reference's first rise is placed from the divider's phase in a run of the hold phase alone, so that the divider starts 45 degrees past the phase at which a 45% reference gives vdda/2 at the detector (a step of about vdda/4). The model starts at the divider's last edge before release, from the filter state fitted to the transistors' vctrl over the two reference periods before it (design note *Loop: model agreement on equal phase steps*). The figure (step_error_pct) is the largest difference of vctrl averaged over each reference period, in percent of the transistors' peak deviation from their final value.

The testbench loop_edge repeats the comparison near the held window's low edge, where the ring's gain is least. Its target is a sixteenth of the held window above lo_on_v. Two band searches at the target find the bands that run there at 704 to 896 MHz, each is read settled at lo_on_v, at the target and as far above it, and the band with the least slope across those points is taken. The reference is set from that band's curve so that the loop locks at the target, which is itself a point of the curve in place of any point within 50 mV of it, so the reference always lies inside 44 to 56 MHz. The divider delay is timed in the candidate nearest 800 MHz, because the delay deck needs a faster ring at vdda/2 than the slowest bands give. The hold phase is run first, and the reference's first rise is placed so that the divider follows it by 0.725 of a period, where the detector gives vdda/2 as the filter holds. From an arbitrary phase the capture could cross the detector's fold, which lies about 40 degrees from a lock point at the low edge. Its loop leaves out outdiv and outbuf, which sit behind the ring's tap buffer, and its figure is the row model_agreement_low_edge, judged at tt. ``make loop-edge-points`` runs it at ss, ff and both crossings.

The logic testbench closes its cases around the same model on parameter sets committed under tests/cases/model. ``make model-params`` writes them from the model testbench at tt, ss and ff, each at its corner's own point. Each set carries a line ``# netlists FILE HASH ...`` from benches/netlist_hashes.sh, with a short SHA-1 of every library cell's schematic, of spice/elkdroopclock.spice and benches/top_wires.spice, of layout/devices.py and the script of every block that the configuration simulates extracted, and of layout/merge_fingers.py. The logic testbench fails on a set whose line differs from the tree's and names each file that changed.

Random jitter
-------------

The random-jitter figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so no figure comes from a noisy transient. The ring's impulse sensitivity comes from small charge kicks into one ring node in a single transient, and its device noise from .noise at twelve frozen phases of the cycle. They are combined as in Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE Journal of Solid-State Circuits, 1998). The free-running ring's phase noise is

.. math::

   S_\phi(f) = \frac{3\,\bigl(W + E(f)\bigr)}{(2\pi f)^2}

with W the ISF-weighted white term and E(f) the flicker term, each device's flicker averaged over the cycle before the devices add in power. The receiver and the detector enter as edge jitter and detector output noise, and the filter as the thermal noise of R1 and R2. The ring's noise reaches the output through 1/(1 + L), the receiver and the detector through N L/(1 + L), and the resistors through the ladder, 2π Kvco/s and 1/(1 + L). The random jitter is the rms of the output phase noise from 10 kHz to 25 MHz at an 800 MHz output and a 50 MHz reference. The model testbench prints it as rj_ps at every corner, and the design note *Random-jitter estimate* gives the method and its limits in full.

.. figure:: plots/phase_noise_tt.png
   :width: 80%

   Output phase noise by source at 800 MHz and tt, an estimate from the ring's impulse sensitivity and .noise with the loop of the worst jitter point over the held window at tt (band 27 at vcore 1.89 V, 2.11 ps rms). Model bench at tt on the extracted ring in the clean-clone CI run of commit 1fc0cd7, drawn by doc/plots/make_phase_noise.sh with FROM set to that run.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 10 58 32

   * - Testbench
     - What it runs
     - Rows
   * - ring
     - bias, extracted ring and div16 (outdiv and outbuf, behind the tap buffer, are left to the loop, droop and duty testbenches), every band at 1/6, 1/4, 3/8, 1/2, 5/8, 3/4 and 5/6 of vdda and at the held window's high edge (0.78 of vdda), and at its low edge (0.22 of vdda) in a run of its own wherever the band's ends come within 2% of 704 to 896 MHz, 50 steps a ring cycle, with the gain and fine range over the held window printed for the bands that serve 704 to 896 MHz
     - osc_low, osc_high, band_overlap, and the project's range and overlap rows at both crossings
   * - droop
     - clock_path at divide-by-1 into 100 fF with div16's input buffer on the tap, in the fastest band at or below 800 MHz at vdda/2, found by bisection with runs of 9 ns (a band without five rising edges by then counted slow), vcore falling 90 mV in 2 ns
     - droop_stretch, and the project's rows droop_stretch_ceiling, droop_stretch_ss_cold and droop_stretch_ff_hot
   * - duty
     - clock_path at divide-by-1, the bands nearest 896 MHz at vdda/6 and 704 MHz at 5 vdda/6, 16 mismatch samples a corner
     - duty_low, duty_high
   * - outdiv
     - outdiv and outbuf at 896 MHz, selects changed at random phases, then skewed 01 and 10 swaps
     - the project's rows outdiv_shortest_phase and outdiv_skewed_swap
   * - vwin
     - vwin on the filter, a slow ramp with 100 MHz ripple through 450 ohm
     - the project's vwin rows
   * - model
     - the block simulations above, the noise estimate, then the loop model's cases
     - lock_time, lock_misses, bandwidth_min, bandwidth_max, phase_margin, random_jitter, droop_no_slip, random_jitter_typical, and the project's rows rail_drift_lock_drops, rail_drift_slips, droop_searches, sample_skew_misses, held_edge_starts and the bandwidth and phase margin rows at both crossings
   * - loop
     - the transistor loop for 2 us from the band that a search at vdda/2 finds, hold released at 300 ns, a 45% reference through 50 ohm and 1 pF, then the model from the same start on that band's own curve. Each spur is the worst of four windows of ten divider cycles from 1 to 2 us, and the spread over them is printed beside it (spur_50_spread_db, spur_100_spread_db)
     - lock_transistors_typical, lock_transistors, spur_50mhz, spur_100mhz, power, model_agreement
   * - loop_edge
     - at tt, the loop without outdiv and outbuf in the band of least gain a sixteenth of the held window above lo_on_v, locked there, then the model from the same start
     - model_agreement_low_edge
   * - ring (signoff/ring.toml)
     - clock_path with Magic's extracted ring and the other blocks as schematic, div16 as second load and 100 fF on clk_out, band 0 at vdda/6
     - osc_high of the ring alone, with DRC and LVS of the drawing
   * - ref_rx (signoff/ref_rx.toml)
     - the extracted receiver through 50 ohm, a triangle from 0 to vdda and back in 1 us each way, loaded by the extracted xor_pd
     - input_hysteresis, with DRC and LVS of the drawing
   * - xor_pd (signoff/xor_pd.toml)
     - the extracted detector with hold high, ref from the extracted ref_rx, fb from the extracted div16 clocked at 800 MHz through a copy of the ring's tap buffer, into the extracted lpf, averaged over whole reference cycles
     - hold_offset, with DRC and LVS of the drawing
   * - div16 (signoff/div16.toml)
     - the extracted divider on the extracted ring and bias in band 0 at the control voltage of the ring's fastest point, edges counted over 64 periods of div, div into the extracted xor_pd; then a copy of the tap buffer at 800 MHz for the mean vdda power
     - miscounts_at_ring_top, divider_power, with DRC and LVS of the drawings
   * - outdiv (signoff/outdiv.toml)
     - the extracted divider from a copy of the tap buffer at 896 MHz, the six ordered changes of the select pair among divide by 1, 2 and 4 at eight phases of ck, into the extracted outbuf and 100 fF
     - select_runts, with DRC and LVS of the drawing
   * - outbuf (signoff/outbuf.toml)
     - the extracted buffer from the extracted outdiv at divide by 1, clocked at 896 MHz through a copy of the tap buffer, into 100 fF
     - output_edge, with DRC and LVS of the drawing
   * - macro (signoff/elkdroopclock_macro.toml)
     - the closed loop on the extracted macro at tt for 2 us from band 23, hold released at 300 ns
     - lock_extracted_macro, with DRC, LVS and the LEF of the macro and the check of benches/top_wires.spice
   * - lpf (signoff/lpf.toml)
     - the extracted filter driven by the extracted xor_pd with ref and fb in quadrature, loaded by the extracted ring in band 0 and the extracted vwin, 100 MHz parts of in and out over four reference cycles
     - ripple_attenuation, with DRC and LVS of the drawings
   * - bias (signoff/bias.toml)
     - the extracted bias on the extracted ring in band 0 at vdda/2, the header's threshold read from a replica of its size and bias
     - header_overdrive at every corner and at ss, -40 C, 1.71 V, with DRC and LVS of the drawings
   * - vwin (signoff/vwin.toml)
     - the extracted comparator on the extracted lpf, each threshold crossed at 0.09 mV/ns with 4.4% of vdda of 100 MHz ripple on vctrl
     - single_toggle, with DRC and LVS of the drawings
   * - logic
     - the check that every committed parameter set was made from the tree's netlists, the lock test in Icarus, the logic's cases on the model at each set, and the reset test in Icarus
     - logic_bench, calibration_failure_flagged, logic_reset
   * - flow
     - the control logic through the stock OpenROAD flow at the slow and fast corners, then its power at tt on the routed design
     - logic_power and the flow rows

The transistor loop runs no logic. Its band and select are fixed, and hold falls once at 300 ns. Every bench that holds a drawn block simulates it extracted. The five block configurations are signed off first, side by side, and then the main and ring configurations side by side, because the block benches of seconds timed out when they shared the cores with the main configuration. ``make signoff`` gives each configuration one core and the main one all but one, and the model bench runs its four sweep parts one at a time (MODEL_SWEEP_JOBS), so that about as many simulations run as there are cores.

Every bench starts the ring from an operating point, which leaves the plates of the clear bank bits away from the level at which they float in the chip. They approach it over about 0.1 ms at 125 C, 10 ms at 27 C and more than a second at -40 C, and the ring bench reads a band with bits clear up to about 0.14% slow (band 0 at tt, scratch runs on the extracted ring). The benches do not correct this, and the design note *Ring: creep of the off bank plates* gives the levels and a start that removes it.

Each bench's time-out is set from the CPU time of its slowest point, with room for the wall time that a run takes while CI shares the machine among the benches (design note *Droop, duty, outdiv and vwin benches: run time*).

The make targets below build the parts and run single benches. ``make check`` runs everything that CI runs.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - What it runs
   * - ``make check``
     - the measurement code's and the model's tests, the RTL lint, then ``signoff run`` on every configuration in signoff/, side by side, then the pending list. CI also runs ``make loop`` in a fresh clone of the tree beside it, so that a target that misses a dependency fails
   * - ``make loop``
     - the closed loop on transistors at tt, printing its figures (locked, spurs, power, model agreement)
   * - ``make test``
     - the tests of the measurement code (the chain delay among them), the model, the margins and crossings tables and the finger merge
   * - ``make gds``
     - the GDS of every drawn block in build/gds from layout/BLOCK.py (``make layout-png`` also redraws doc/plots/ring_layout.png and doc/plots/quiet_blocks_layout.png)
   * - ``make extracted``
     - Magic's extraction of the ring through ``signoff extract``, with its fingers merged but the inverters', for the main configuration
   * - ``make logic``
     - the logic bench: the Icarus lock and reset tests and the logic's cases on the model
   * - ``make model-params``
     - the model bench at the points of tt, ss and ff, run side by side, whose block figures and netlist hashes become tests/cases/model/params_*.txt for the logic bench
   * - ``make crossings``
     - outside CI, the ring, model and loop benches with vdda at 1.71 V and vcore at 1.89 V and the reverse (tt, 27 C), and with ff devices on high passives and ss devices on low, each at 27 and 125 C and 1.71 V (signoff/crossings/crossings.toml), and the loop bench also at ss, -40 C, 1.71 V and ff, 125 C, 1.71 V, four runs at a time. doc/tables/make_crossings.py writes build/crossings/results.md and puts each failed run and each miss in signoff/pending, except the misses of rows meant for other conditions, which results.md lists apart. CROSSING_POINTS and CROSSING_BENCHES choose a part of the set
   * - ``make loop-edge-points``
     - outside CI, the testbench loop_edge at ss, ff, ss at -40 C and 1.71 V, and ff at 125 C and 1.71 V, side by side (EDGE_JOBS, four unless set). doc/tables/make_loop_edge.py writes build/loop_edge/results.md with the band, reference and figures of each run and each failure
   * - ``make duty-64``
     - outside CI, the duty testbench with 64 mismatch samples at ss, with the duty rows and their 3-sigma statistic judged on the 64 (design note *Duty at divide-by-1: mismatch*)
   * - ``make model-full-sweep``
     - outside CI, the model testbench at tt, ss, ff and CI's two crossings one after another (MODEL_FULL_POINTS chooses some), each followed by a check of the seven-point fitted band curves against the full sweep on the same readings (design note *Model: fitted band curves*); CI runs the full sweep, because the fit missed 1% at three of the five points
   * - ``make margins MARGINS_RUN="..."``
     - the tables under Measured figures (doc/margins.rst) from the whole signoff run in build/signoff, named by MARGINS_RUN
   * - ``make plots``
     - the tuning curves and the lock transient in doc/plots from fresh runs at tt, or with ``FROM=build/signoff/elkdroopclock`` from a whole signoff run

doc/plots/make_phase_noise.sh draws the phase-noise plot, from the schematic blocks or, with the same FROM, from a whole signoff run's model bench at tt.

Measured figures
----------------

The tables below come from one whole signoff run of every configuration, collected by ``make margins MARGINS_RUN="..."``, which names the run in the first line. Every row of the specification's locked limits, of the project's own rows, of the block configurations and of the goals is listed. The margin is the least distance to the limit over the row's corners on the drawn blocks as extracted, in the row's unit, and a negative margin is a miss. In the run of the table, every bench of the main configuration simulates eight blocks extracted and outdiv as its schematic, because the drawn outdiv misses its own row (select_runts, in the table's outdiv configuration row), so signoff marks those rows met on the schematic. Beside the margin stand those of three earlier steps: every block schematic with estimated wire loads (clean-clone CI run of commit 3151b6b), the ring drawn with the other blocks schematic (clean-clone CI run of commit 1fc0cd7), and the five quiet blocks drawn as well (clean-clone CI run of commit 4902217). They show how each margin moved as the ring, the quiet blocks and then div16 and outbuf were drawn. A cell reads not run where the run gave no figure for it, and not collected where the collection did not read that configuration.

Rows at one corner, at a crossing, of a bench that runs at no corner, and goals, are in the second table. The third holds the ring bench's own figures against the plan's budgets, which are not rows of the specification. Stretch rows are marked and gate nothing.

.. include:: margins.rst

Crossings of make crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` runs the ring, model and loop benches outside CI at six further points, with the two rails apart and with the passives skewed against the devices, and the loop bench also at CI's two crossings. The figures below come from its runs on the tree of commit 1c67c19 (doc/notes/crossings.md), with the ring extracted and the other blocks as schematic. Frequencies and overlap are the ring bench's, bandwidth, phase margin and random jitter the model bench's over the held window, and model_agreement the loop bench's. At ss, -40 C, 1.71 V and ff, 125 C, 1.71 V only the loop bench ran, and the ring and model figures there are the crossing rows above. Every row met at every point except the stretch row droop_no_slip, which slipped twice at ss_rc_low_27c and once at each of the other five points where the model bench ran.

.. list-table::
   :header-rows: 1

   * - Point
     - Conditions
     - Lowest frequency (MHz)
     - Highest frequency (MHz)
     - Least overlap (MHz)
     - Least bandwidth (MHz)
     - Greatest bandwidth (MHz)
     - Least phase margin (deg)
     - Random jitter (ps rms)
     - model_agreement (%)
   * - Limit
     -
     - 704 max
     - 896 min
     - 15 min
     - 1 min
     - 4 max
     - 45 min
     - 12 max
     - 20 max
   * - rails_apart_core_high
     - tt, 27 C, vdda 1.71 V, vcore 1.89 V
     - 518.5
     - 1390.0
     - 23.78
     - 1.52
     - 2.96
     - 60.5
     - 2.19
     - 3.32
   * - rails_apart_core_low
     - tt, 27 C, vdda 1.89 V, vcore 1.71 V
     - 427.7
     - 1169.5
     - 23.82
     - 1.81
     - 3.24
     - 58.6
     - 2.04
     - 6.62
   * - ff_rc_high_27c
     - ff, res and cap high, 27 C, 1.71 V
     - 433.7
     - 1267.5
     - 21.95
     - 1.65
     - 2.81
     - 56.0
     - 2.28
     - 3.91
   * - ff_rc_high_125c
     - ff, res and cap high, 125 C, 1.71 V
     - 411.9
     - 1175.8
     - 20.42
     - 1.52
     - 2.73
     - 55.4
     - 2.60
     - 5.94
   * - ss_rc_low_27c
     - ss, res and cap low, 27 C, 1.71 V
     - 426.5
     - 1078.7
     - 22.10
     - 1.51
     - 2.88
     - 66.2
     - 2.11
     - 5.93
   * - ss_rc_low_125c
     - ss, res and cap low, 125 C, 1.71 V
     - 409.6
     - 1013.6
     - 20.73
     - 1.34
     - 2.77
     - 66.1
     - 2.66
     - 16.9
   * - ss_cold
     - ss, -40 C, 1.71 V
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 5.94
   * - ff_hot
     - ff, 125 C, 1.71 V
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 11.9

Rows that stay unmet
--------------------

signoff/pending holds as unmet two rows, two budgets and one goal, each with every recorded attempt and its figure: the stretch row droop_no_slip, the budget for the largest step between serving bands, outdiv's select_runts on its drawing, the macro's area goal of 0.04 mm2 (Macro) and the plan's budget for a whole CI run, 30 minutes on 8 cores and 200 CPU-minutes. The table gives the first three, Macro gives the outline, and the CI times stand in signoff/pending alone. The list also holds the level-change mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 24 16 30 30

   * - Row or budget
     - Limit
     - Figure
     - Where it is missed
   * - droop_no_slip (stretch row)
     - 0 slips
     - 1 slip at tt, 2 at ss, 1 at ff, 5 at ss, -40 C, 1.71 V and 1 at ff, 125 C, 1.71 V (model bench, clean-clone CI run of commit 1fc0cd7), and 1 or 2 at each of the six points of ``make crossings``
     - the held window's low edge in the band of least gain at every corner and crossing, at ss also the lowest lock point, and at ss, -40 C, 1.71 V also the band centre (3 slips) and the lowest lock point
   * - largest step between serving bands (budget)
     - 2.5% max
     - 2.73% at ss and 2.61% at ss, -40 C, 1.71 V on the drawn ring with the native legs (ring bench, extracted, clean-clone CI run of commit 1fc0cd7); 2.44% with the bank as first drawn (attempt 1, schematic), not taken because of 11 lock misses at ff
     - ss
   * - select_runts (outdiv, drawn)
     - 0 runts
     - 0 at tt, 26 at ss and 1 at ff (drawing 5j, extracted, ``signoff run signoff/outdiv.toml -j 2``), and out stopped at ss, -40 C, 1.71 V (select bench at 896 MHz on drawing 5j, extracted, ``signoff sim signoff/outdiv.toml outdiv --corner ss --at temp=-40 --at vdd=1.71 --at vcore=1.71 -j 1``)
     - ss, ff and the slow and cold crossing

droop_no_slip
~~~~~~~~~~~~~

A droop of 90 mV moves the detector's phase by the stretch integrated over the droop, and the loop can add speed only up to the fold of the detector's characteristic. At a lock point at 0.25 of vdda the fold is 36 degrees away and the loop can add only 0.57% of speed, so a 100 ns droop slips unless the stretch is under 2.4%, below the 3% that the row droop_stretch requires. Near the band centre the limit is about 6.3%. The droop rows hold the stretch between 3 and 15%, so the two rows cannot both hold at the held window's low edge, where the model's droop cases now start at every corner. No droop starts a band search (droop_searches), the band stays or steps once, and the lock flag returns within about 3 us of the droop, because the lock criteria need two 32-cycle windows and 64 cycles of steady phase pattern (design note *Model: lock after a core-rail droop*).

Band overlap
~~~~~~~~~~~~

The row asks for 15 MHz between every pair of adjacent bands, a fixed figure in MHz, while the bank's steps and the fine range are fractions of frequency, so the slowest bands at ss are the hardest. With the lvt legs, which added little below 3/8 of vdda when hot, it stopped at 9.8 MHz at ss between bands 62 and 63. The native legs add capacitance from the bottom of the window, and the drawn ring gives 16.7 MHz at ss (ring bench on the extracted ring, clean-clone CI run of commit 1fc0cd7), with the bandwidth rows met over the held window at every corner and crossing. Earlier attempts and their figures are in the design note *Ring: gain over the held window*.

Ring budgets
~~~~~~~~~~~~

The plan's budgets of 1.8% guarded fine range and 62 MHz/V of greatest Kvco in the guarded window were set to protect lock_misses and bandwidth_max. With the native legs the ring bench reads at least 2.1% of fine range on either side of every serving band's centre and at most 61.4 MHz/V over the corners and crossings (ring bench on a scaled copy of the extracted netlist with the present pull-ups, design note *Ring: droop stretch at ss, -40 C, 1.71 V with the native legs*), and bandwidth_max is now judged over the whole held window, so both budgets left the pending list. The largest serving step follows from the bank's span. The bank was drawn 6% larger so that band 63 reaches 704 MHz inside the guarded window at ff, which raises every step (design note *Ring: the slowest band at ff ended above 704 MHz inside the guarded window*). The guarded fine range covers more than half of the largest step at every corner, and lock_misses and the rail-drift rows hold.

Fault tests
-----------

Each fault is a patch that is applied to a copy of the project and whose first lines say that it is a deliberate test bug. The figure is the one that failed its row in the clean-clone CI run of commit 1fc0cd7.

.. list-table::
   :header-rows: 1
   :widths: 16 34 18 16 16

   * - Fault
     - Change
     - Row that must fail
     - Figure
     - State
   * - ring_on_vdda
     - the ring moved from vcore to vdda inside clock_path
     - droop_stretch
     - 0.22% at ff (0.22 to 0.81% at the three corners), against 3% min
     - in the configuration
   * - search_sign
     - the search's count comparison reversed, so a slow trial keeps its bit
     - logic_bench
     - 90 failures, against 0 max
     - in the configuration, built with make model
   * - wide_fine_slices
     - every fine leg's MIM drawn and netlisted with twice its side
     - bandwidth_max_ss_cold (model at ss, -40 C, 1.71 V, where the legs' gain is greatest)
     - 4.83 MHz, against 4 max
     - in the configuration, built with make -B extracted
   * - bank_via
     - the via2 between bit 3's switch and its MIM on n2 left out of the drawing
     - the ring's LVS (signoff/ring.toml)
     - 50 nets in the layout against 49 in the schematic
     - in the configuration, built with make -B gds
