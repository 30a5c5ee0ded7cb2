* vwin

.subckt vwin vctrl en lo hi vdda vss

* enable
xenp en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static load
xenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static load

* reference ladder
* the taps sit 14, 15, 43 and 44 units up a string of 58, so each comparator switches between two taps
* that straddle 0.25 or 0.75 of vdda by half a unit, and the hysteresis is 1/58 of vdda
xladder_off ladder_bottom en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on-resistance under 0.1% of the string
xr1 ladder_bottom l1 vss sky130_fd_pr__res_high_po_0p69 l=10 $ 58 equal units of about 5.2 kohm, 6 uA from vdda, wide for about 1 mV of tap mismatch
xr2 l1 l2 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr3 l2 l3 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr4 l3 l4 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr5 l4 l5 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr6 l5 l6 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr7 l6 l7 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr8 l7 l8 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr9 l8 l9 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr10 l9 l10 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr11 l10 l11 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr12 l11 l12 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr13 l12 l13 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr14 l13 lo_tap_low vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr15 lo_tap_low lo_tap_high vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr16 lo_tap_high l16 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr17 l16 l17 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr18 l17 l18 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr19 l18 l19 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr20 l19 l20 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr21 l20 l21 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr22 l21 l22 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr23 l22 l23 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr24 l23 l24 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr25 l24 l25 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr26 l25 l26 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr27 l26 l27 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr28 l27 l28 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr29 l28 l29 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr30 l29 l30 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr31 l30 l31 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr32 l31 l32 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr33 l32 l33 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr34 l33 l34 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr35 l34 l35 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr36 l35 l36 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr37 l36 l37 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr38 l37 l38 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr39 l38 l39 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr40 l39 l40 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr41 l40 l41 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr42 l41 l42 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr43 l42 hi_tap_low vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr44 hi_tap_low hi_tap_high vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr45 hi_tap_high l45 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr46 l45 l46 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr47 l46 l47 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr48 l47 l48 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr49 l48 l49 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr50 l49 l50 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr51 l50 l51 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr52 l51 l52 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr53 l52 l53 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr54 l53 l54 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr55 l54 l55 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr56 l55 l56 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr57 l56 l57 vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit
xr58 l57 vdda vss sky130_fd_pr__res_high_po_0p69 l=10 $ unit

* bias current
xbias_on bias_top en_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops a few mV at 3.5 uA
xrb1 bias_top rb1 vss sky130_fd_pr__res_high_po_0p35 l=60 $ five units of about 56 kohm set 3.5 uA at tt
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=60 $ unit
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=60 $ unit
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 l=60 $ unit
xrb5 rb4 nbias vss sky130_fd_pr__res_high_po_0p35 l=60 $ unit
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long diode, reference for every nmos source
xnbias_off nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the sources off
xpbias_leg pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the reference
xpbias pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long diode, reference for every pmos source, wide for a low saturation voltage
xpbias_off pbias en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the sources off

* low comparator
* the pair has its own well at the tail and runs in weak inversion, so its sources sit under vdda by
* the tail's saturation voltage or more with a threshold near 1.1 V (ss, -40 C) and gates at 0.40 V.
* lvt would leave more room at about twice the threshold mismatch. vctrl drives the diode side, where
* the drain barely moves, to keep kickback off the loop filter
xlo_tail lo_tail pbias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xpbias, saturated down to about 0.15 V
xlo_in lo_diode vctrl lo_tail lo_tail sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 1.7 uA, about 4 mV of pair mismatch
xlo_ref lo_stage1 lo_ref lo_tail lo_tail sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xlo_in
xlo_diode lo_diode lo_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so its offset reaches the input divided by the pair's higher gm
xlo_mirror lo_stage1 lo_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlo_diode
xlo_gain lo_stage2 lo_stage1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the mirror for its doubled current, so the systematic offset cancels
xlo_load lo_stage2 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xpbias
xlo_slow lo_stage1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF averages the ripple at twice the reference, which reaches 49 mV at ff against 33 mV of hysteresis. without it the weak-inversion pair follows the ripple and lo toggles three times a crossing
xlo_off lo_stage1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds xlo_gain off
xlo_rest lo_stage2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load

* low threshold select
xlo_sel_high lo_ref lo lo_tap_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate only behind it
xlo_sel_low lo_ref lo_b lo_tap_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate only behind it
xlo_hold lo_ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF takes the select gates' charge, which otherwise kicks lo_ref 20 mV the wrong way as the select changes

* lo output
xlo_nand_p1 lo_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static load
xlo_nand_p2 lo_b lo_stage2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static load
xlo_nand_n1 lo_b lo_stage2 lo_nand vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair at twice the inverter width
xlo_nand_n2 lo_nand en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair at twice the inverter width
xlo_out_p lo lo_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a wire and one standard-cell input
xlo_out_n lo lo_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives a wire and one standard-cell input

* high comparator
* the pair is regular nmos, whose 0.75 vdda gates leave its tail 0.4 V or more. the mirror is lvt, because
* a regular pmos diode at ss and -40 C would pull the pair's drains below their sources' saturation
xhi_tail hi_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xnbias
xhi_in hi_diode vctrl hi_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 mV of pair mismatch
xhi_ref hi_stage1 hi_ref hi_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xhi_in
xhi_diode hi_diode hi_diode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so its offset reaches the input divided by the pair's higher gm
xhi_mirror hi_stage1 hi_diode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xhi_diode
xhi_gain hi_stage2 hi_stage1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the mirror for its doubled current, so the systematic offset cancels
xhi_load hi_stage2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xnbias
xhi_off hi_stage1 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds xhi_gain off
xhi_rest hi_stage2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load

* high threshold select
xhi_sel_high hi_ref hi hi_tap_high vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate only behind it
xhi_sel_low hi_ref hi_b hi_tap_low vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate only behind it
xhi_hold hi_ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as xlo_hold

* hi output
xhi_nor_p1 hi_nor en_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the inverter width
xhi_nor_p2 hi hi_stage2 hi_nor vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the inverter width
xhi_nor_n1 hi en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static load
xhi_nor_n2 hi hi_stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static load
xhi_inv_p hi_b hi vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives the two select gates
xhi_inv_n hi_b hi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, drives the two select gates

.ends
