# vwin: wiring on vctrl

The input pair of each comparator closes its row at the east edge of vwin, with xlo_in in the pfet row directly above xhi_in in the nfet row. vctrl is a single metal1 column of 5.8 um from the gate bar of xhi_in straight up to the gate bar of xlo_in, and a metal2 stub of 2.4 um takes it east to the pin. No track or metal3 link of another net comes within 1.6 um of the column. The nearest conductors are static nodes: the vss tap that ends the nfet row and the ladder's vdda link on the east side, and on the west side the gate columns of xhi_ref and xlo_ref (hi_ref and lo_ref, each held by a 50 fF MIM) and the nbias link. The bias resistors start 2.6 um from the west edge so that nbias, which leaves their east end, links up outside that distance.

## Cause

In the first drawing xlo_in sat 28 um from the west edge and xhi_in 37 um. vctrl left xlo_in on its own metal2 track of the pfet gate channel and ran about 42 um to the east edge, past and across the gate tracks of both comparators, with a metal3 link down to the gate of xhi_in. Magic extracted 11.57 fF on vctrl, and 5.10 fF of it coupled to nodes that swing rail to rail at a toggle (hi_stage2, lo_stage2, lo, hi_stage1, lo_b, hi and hi_b). The length set the input capacitance, and the charge that those nodes pushed into the filter at a toggle set the kick.

## Attempts

Each figure is extracted and comes from `signoff sim signoff/elkdroopclock.toml vwin --corner CORNER`. The wiring is the sum of the capacitance on vctrl in the netlist that the same run extracts (netlists/vwin.spice in its folder), which `signoff run signoff/vwin.toml` extracts alike. The same run with `--schematic` gives 11.73 fF and 0.68 mV at tt.

| attempt | layout | wiring on vctrl (fF) | input_cap tt, ss, ff (fF) | vctrl_kick tt, ss, ff (mV) |
|---|---|---|---|---|
| 0 | first drawing | 11.57 | 27.26, 25.81, 27.47 | 3.14, 3.00, 6.18 |
| 1 | pairs at the east edge, one metal1 column, vss guards in metal1 0.8 um from it on both sides and joined over the top in metal2 | 3.21 | 14.59, 13.23, 15.06 | 1.56, 1.12, 1.59 |
| 2 | guards removed | 2.87 | 14.24, 12.88, 14.72 | 1.57, 1.12, 1.60 |
| 3 | nfet row reordered for fewer tracks, which makes the cell 54.24 um high against 55.74 um in attempts 1 and 2 and 54.74 um in the first drawing | 2.83 | 14.24, 12.87, 14.65 | 0.72, 0.53, 1.22 |

The coupling to switching nodes fell to 0.002 fF in the first attempt, and the kick met its row at every corner. The input capacitance at ff then missed by 0.06 fF. The guards added 0.34 fF on vss, and moved to 1.2 um from the column they still left 3.14 fF (`signoff extract signoff/vwin.toml vwin`), so they were removed. Nothing that switches comes within 1.6 um of the column without them.

The order of the nfet row in attempt 3 was chosen for its track count alone. Its lower kick (0.72 mV against 1.57 mV at tt) was not traced to a single coupling.

## Results

Every vwin row of the main configuration after attempt 3, extracted, from the runs above.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| lo_rise_frac | 0.23 to 0.27 | 0.2629 | 0.2643 | 0.2618 |
| lo_fall_frac | 0.23 to 0.27 | 0.2380 | 0.2373 | 0.2391 |
| hi_rise_frac | 0.73 to 0.77 | 0.7616 | 0.7622 | 0.7612 |
| hi_fall_frac | 0.73 to 0.77 | 0.7382 | 0.7377 | 0.7387 |
| lo_hysteresis_mv | at least 30 | 44.72 | 46.11 | 42.99 |
| hi_hysteresis_mv | at least 30 | 42.13 | 41.92 | 42.55 |
| chatter | 0 | 0 | 0 | 0 |
| power_uw | at most 100 (tt) | 45.53 | 37.02 | 56.36 |
| off_current_ua | at most 1 | 0.042 | 0.086 | 0.028 |
| off_output_v | at most 0.1 | 4.6e-6 | 2.3e-5 | 2.7e-6 |
| input_cap_ff | at most 15 | 14.24 | 12.87 | 14.65 |
| vctrl_kick_mv | at most 2 | 0.72 | 0.53 | 1.22 |

`signoff run signoff/vwin.toml` passes with single_toggle at 0.

## Coupling on vctrl

Extracted by the tt runs of attempts 0 and 3. Every node not listed carried less than 0.1 fF before and none after.

| node | first drawing (fF) | now (fF) |
|---|---|---|
| vss | 2.17 | 1.27 |
| hi_stage2 | 1.65 | 0 |
| lo_stage2 | 1.42 | 0 |
| en_b | 1.00 | 0 |
| lo_tail | 0.72 | 0.64 |
| hi_diode | 0.63 | 0.14 |
| lo | 0.63 | 0 |
| hi_stage1 | 0.54 | 0.002 |
| vdda | 0.47 | 0.18 |
| lo_b | 0.46 | 0 |
| lo_diode | 0.37 | 0.35 |
| nbias | 0.26 | 0.02 |
| lo_ref | 0.23 | 0.04 |
| hi | 0.22 | 0 |
| hi_b | 0.19 | 0 |
| en | 0.18 | 0 |
| hi_tail | 0.12 | 0.11 |
| hi_ref | 0.11 | 0.08 |
| hi_tap_high | 0.11 | 0 |
| total | 11.57 | 2.83 |

Most of what remains belongs to the input devices as the primitives draw them. The gate bar of xlo_in lies over its own n-well (lo_tail), and the poly fingers of both devices run beside their drain and source columns. spice/vwin.spice is unchanged.
