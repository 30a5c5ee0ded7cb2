# vwin: window comparator

vwin tells the logic when vctrl has left the guarded window. Two continuous-time comparators compare vctrl with taps of a res_high_po string from vdda to vss, so both thresholds are fixed fractions of vdda. Each comparator selects one of two taps with its own output. The taps straddle 0.25 (or 0.75) of vdda by half a unit of a 58-unit string, so the hysteresis is vdda/58 (31 mV at 1.8 V) and follows the supply. lo is asserted while vctrl is below the low threshold and hi while it is above the high one. Both are static levels on vdda for sky130_fd_sc_hd inputs.

| port | direction | function |
|---|---|---|
| vctrl | in | loop filter output, gate load only |
| en | in | enable, active high |
| lo | out | vctrl below 0.25 vdda, low while en is low |
| hi | out | vctrl above 0.75 vdda, low while en is low |
| vdda, vss | supply | analog rail and ground |

## Comparators

Each comparator is a differential pair with a current-mirror load, followed by a common-source gain stage and a logic gate. vctrl drives the pair device on the diode side of the mirror, where the drain moves least, to keep kickback off the filter. The gain device is twice the mirror device and carries twice its current, so the systematic offset cancels.

The low comparator uses a regular PMOS pair (10/0.35 um) in its own well, biased in weak inversion. With its gates near 0.40 V and a threshold near 1.1 V at ss and -40 C, its sources stay far enough below vdda for the tail source (8/2 um) to remain saturated. An lvt pair would leave more headroom but has about twice the threshold mismatch. A 130 fF MIM capacitor on the first-stage output averages the ripple at twice the reference (doc/notes/vwin-ripple-chatter.md).

The high comparator uses a regular NMOS pair (2/1 um), whose gates at 0.75 vdda leave its tail 0.4 V or more. Its mirror and gain devices are lvt (2/4 and 4/4 um), because a regular PMOS diode at ss and -40 C would push the pair into triode.

The select switches are single minimum devices, NMOS for the low taps and PMOS for the high taps. A 50 fF MIM capacitor on each reference node absorbs their gate charge (doc/notes/vwin-select-kick.md).

## Bias and enable

Five res_high_po_0p35 units (l=60) from vdda into a diode-connected NMOS set 3.5 uA at tt. NMOS sources copy it for the high comparator, and one NMOS leg feeds a PMOS diode for the low comparator's sources. The string draws 6 uA. With en low the string and the reference resistor are switched off, the bias gates are pulled to their off rails, the stage-one outputs are held so that the gain devices are off, and lo and hi are gated low. No path is left through the pairs (doc/notes/vwin-enable-current.md).

## Bench

benches/vwin.sp drives vctrl from the project's lpf through the detector's output resistance (450 ohm). The source is a slow ramp plus a rail-to-rail 50% square at 100 MHz with zero mean, which is the detector's output at mid window. Near either threshold the detector's pulses are narrower and leave less ripple, so the bench is conservative there. The ramp runs from vdda/6 to 5 vdda/6 and back, at 0.02 mV/ns (at 1.8 V) across each threshold. Two more copies of the filter serve as references: one carries the same source without vwin, and one carries the ramp alone, whose output is the mean of vctrl. A threshold is the mean of vctrl when the output crosses vdda/2. The ramp rate adds a few millivolts to each threshold and to the hysteresis, which the loop's far slower drift does not. en falls once with vctrl at 5/6 vdda and once at vdda/6, and hi must return after the first.

A swept duty cycle at 100 MHz was tried first as the detector waveform. Without breakpoints at its edges the time step shortened the pulses, and the mean of vctrl came out 14 mV low at vdda/6.

| figure | meaning |
|---|---|
| lo_rise_frac, lo_fall_frac | low threshold over vdda with vctrl rising, falling |
| hi_rise_frac, hi_fall_frac | high threshold over vdda with vctrl rising, falling |
| lo_hysteresis_mv, hi_hysteresis_mv | rising minus falling threshold |
| chatter | extra toggles in the worst of the four crossings |
| power_uw | vdda power with en high, worst of lo set, both clear, hi set |
| off_current_ua, off_output_v | vdda current and highest output level with en low |
| input_cap_ff | charge drawn from vctrl over the rising ramp, per volt |
| vctrl_kick_mv | rise of the difference from the unloaded copy in the 50 ns after a toggle over the 250 ns before |
| vctrl_loading_mv | largest difference from the unloaded copy before a toggle, the ripple lost to vwin's gate capacitance |
| ripple_mv | peak-to-peak ripple on the unloaded copy at mid window |

## Results

All figures come from the schematic. The corners are `signoff sim signoff/elkdroopclock.toml vwin --corner tt` (and ss, ff). The crossings are the same command with `--at temp=-40 --at vdd=1.71` at ss and `--at temp=125 --at vdd=1.71` at ff, and the run folder's deck with the res and cap corner swapped (doc/notes/crossings.md).

| figure | row | tt | ss | ff | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V | ff, res and cap high | ss, res and cap low |
|---|---|---|---|---|---|---|---|---|
| lo_rise_frac | 0.23 to 0.27 | 0.2622 | 0.2634 | 0.2612 | 0.2627 | 0.2621 | 0.2620 | 0.2623 |
| lo_fall_frac | 0.23 to 0.27 | 0.2386 | 0.2380 | 0.2395 | 0.2378 | 0.2394 | 0.2384 | 0.2394 |
| hi_rise_frac | 0.73 to 0.77 | 0.7610 | 0.7615 | 0.7607 | 0.7607 | 0.7613 | 0.7612 | 0.7609 |
| hi_fall_frac | 0.73 to 0.77 | 0.7390 | 0.7386 | 0.7393 | 0.7391 | 0.7390 | 0.7391 | 0.7390 |
| lo_hysteresis_mv | 30 min | 42.4 | 43.4 | 41.1 | 42.6 | 38.9 | 44.7 | 39.3 |
| hi_hysteresis_mv | 30 min | 39.7 | 39.2 | 40.5 | 36.9 | 38.0 | 41.9 | 37.4 |
| chatter | 0 max | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| power_uw | 100 max, tt | 45.0 | 36.9 | 55.8 | 33.1 | 48.2 | 42.9 | 47.5 |
| off_current_ua | 1 max | 0.026 | 0.052 | 0.019 | 0.025 | 0.39 | 0.027 | 0.041 |
| off_output_v | 0.1 max | 0.000002 | 0.000019 | 0.000001 | 0.000002 | 0.00028 | 0.000001 | 0.000018 |
| input_cap_ff | 15 max | 11.7 | 10.6 | 12.3 | 13.3 | 10.7 | 12.0 | 11.2 |
| vctrl_kick_mv | 2 max | 0.68 | 0.50 | 0.90 | 0.61 | 0.66 | 0.73 | 0.64 |
| vctrl_loading_mv | | 0.85 | 0.42 | 1.89 | 0.47 | 1.41 | 0.51 | 1.46 |
| ripple_mv | | 27.0 | 18.8 | 48.6 | 19.8 | 37.4 | 21.4 | 39.7 |

The bench takes 30 to 50 s a corner on this machine, depending on its load.

Sixteen mismatch samples at tt (`signoff sim signoff/elkdroopclock.toml vwin --corner tt --samples 16`) spread the low thresholds with a sigma of 4.2 to 4.3 mV and the high ones with 3.7 to 3.8 mV, and every sample met every row. lo_rise_frac ranged from 0.2574 to 0.2652 and hi_fall_frac from 0.7348 to 0.7429. Three sigma above the nominal lo_rise_frac lands at 0.2692, just inside the row. The rows carry no mismatch samples.

With the square's amplitude raised by a quarter at ff (61 mV of ripple), a scratch run of the same deck counted 3 toggles of lo in the falling crossing, so the chatter margin at ff is under that factor. The ripple that reaches a threshold in the loop is smaller than the bench's, because the detector's pulses are narrower there and the ring's fine switches add gate capacitance to vctrl.
