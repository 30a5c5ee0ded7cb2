* ring

.subckt ring vctrl b0 b1 b2 b3 b4 b5 vbp ck vcore vss

* header
xhead vr vbp vcore vcore sky130_fd_pr__pfet_01v8 w=800 l=0.3 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 $ drops about 25 mV at 800 MHz, tt, so the inverters set most of the supply sensitivity

* inverters
xpl1 n1 n3 vr vcore sky130_fd_pr__pfet_01v8_lvt w=10.005 l=0.35 nf=3 ad=1.934 as=1.934 pd=14.5 ps=14.5 $ lvt share of the pull-up, widened from 8 um so the droop stretch at ss, -40 C stays under 15%
xpr1 n1 n3 vr vcore sky130_fd_pr__pfet_01v8 w=44 l=0.3 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ regular share of the pull-up, which cuts the speed spread from ss to ff to about 2 against 2.2 for lvt alone
xn1 n1 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ lvt, twice minimum length for flicker
xpl2 n2 n1 vr vcore sky130_fd_pr__pfet_01v8_lvt w=10.005 l=0.35 nf=3 ad=1.934 as=1.934 pd=14.5 ps=14.5 $ lvt share of the pull-up, widened from 8 um so the droop stretch at ss, -40 C stays under 15%
xpr2 n2 n1 vr vcore sky130_fd_pr__pfet_01v8 w=44 l=0.3 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ regular share of the pull-up, which cuts the speed spread from ss to ff to about 2 against 2.2 for lvt alone
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ lvt, twice minimum length for flicker
xpl3 n3 n2 vr vcore sky130_fd_pr__pfet_01v8_lvt w=10.005 l=0.35 nf=3 ad=1.934 as=1.934 pd=14.5 ps=14.5 $ lvt share of the pull-up, widened from 8 um so the droop stretch at ss, -40 C stays under 15%
xpr3 n3 n2 vr vcore sky130_fd_pr__pfet_01v8 w=44 l=0.3 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ regular share of the pull-up, which cuts the speed spread from ss to ff to about 2 against 2.2 for lvt alone
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ lvt, twice minimum length for flicker

* every fine slice is one clip leg, a native switch from the node to an island with vctrl
* on its gate and a mim from the island to the bit's plate (to vss on the base slice).
* slices sit on the base and on bits 2 to 5 in the bank's ratio.

* n1 load
xcn1_fix n1 vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ sets band 0 near 970 MHz at ss with vctrl at vdda/6 on the extracted ring, 8% above 896
xcn1_b0 n1 n1_b0 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ 1 unit of the bank, 11% over its share of area because the plate's fixed wiring takes a larger part of a small bit's step
xsn1_b0 n1_b0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.175 l=0.15 ad=0.3412 as=0.3412 pd=2.968 ps=2.968 $ on-resistance times capacitance under 20 ps
xcn1_b1 n1 n1_b1 sky130_fd_pr__cap_mim_m3_1 w=3.36 l=3.36 $ 2 units of the bank, 5% over its share of area because the plate's fixed wiring takes a larger part of a small bit's step
xsn1_b1 n1_b1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.355 l=0.15 ad=0.6824 as=0.6824 pd=5.321 ps=5.321 $ on-resistance times capacitance under 20 ps
xcn1_b2 n1 n1_b2 sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73 $ 4 units of the bank, 1.5% over its share of area because the plate's fixed wiring takes a larger part of a small bit's step
xsn1_b2 n1_b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.705 l=0.15 ad=1.365 as=1.365 pd=10.03 ps=10.03 $ on-resistance times capacitance under 20 ps
xsn1_clip2 n1 vctrl n1_clip2 vss sky130_fd_pr__nfet_03v3_nvt w=0.66 l=0.7 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn1_clip2 n1_clip2 n1_b2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ clip leg, sized to the slice's share of the bank
xcn1_b3 n1 n1_b3 sky130_fd_pr__cap_mim_m3_1 w=6.705 l=6.705 $ 8 units of the bank
xsn1_b3 n1_b3 b3 vss vss sky130_fd_pr__nfet_01v8 w=9.41 l=0.15 nf=2 ad=1.365 as=2.73 pd=10.03 ps=20.06 $ on-resistance times capacitance under 20 ps
xsn1_clip3 n1 vctrl n1_clip3 vss sky130_fd_pr__nfet_03v3_nvt w=1.38 l=0.7 ad=0.4002 as=0.4002 pd=3.34 ps=3.34 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn1_clip3 n1_clip3 n1_b3 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 $ clip leg, sized to the slice's share of the bank
xcn1_b4 n1 n1_b4 sky130_fd_pr__cap_mim_m3_1 w=9.545 l=9.545 $ 16 units of the bank
xsn1_b4 n1_b4 b4 vss vss sky130_fd_pr__nfet_01v8 w=18.82 l=0.15 nf=4 ad=2.73 as=4.095 pd=20.06 ps=30.08 $ on-resistance times capacitance under 20 ps
xsn1_clip4 n1 vctrl n1_clip4 vss sky130_fd_pr__nfet_03v3_nvt w=2.86 l=0.7 ad=0.8294 as=0.8294 pd=6.3 ps=6.3 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn1_clip4 n1_clip4 n1_b4 sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41 $ clip leg, sized to the slice's share of the bank
xcn1_b5 n1 n1_b5 sky130_fd_pr__cap_mim_m3_1 w=13.565 l=13.565 $ 32 units of the bank
xsn1_b5 n1_b5 b5 vss vss sky130_fd_pr__nfet_01v8 w=37.64 l=0.15 nf=8 ad=5.459 as=6.824 pd=40.11 ps=50.14 $ on-resistance times capacitance under 20 ps
xsn1_clip5 n1 vctrl n1_clip5 vss sky130_fd_pr__nfet_03v3_nvt w=5.61 l=0.7 ad=1.6269 as=1.6269 pd=11.8 ps=11.8 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn1_clip5 n1_clip5 n1_b5 sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 $ clip leg, sized to the slice's share of the bank
xsn1_clipbase n1 vctrl n1_clipbase vss sky130_fd_pr__nfet_03v3_nvt w=4.37 l=0.7 ad=1.2673 as=1.2673 pd=9.32 ps=9.32 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn1_clipbase n1_clipbase vss sky130_fd_pr__cap_mim_m3_1 w=2.73 l=2.73 $ clip leg, sized to the slice's share of the bank

* n2 load
xcn2_fix n2 vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ sets band 0 near 970 MHz at ss with vctrl at vdda/6 on the extracted ring, 8% above 896
xcn2_b0 n2 n2_b0 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ 1 unit of the bank, 11% over its share of area because the plate's fixed wiring takes a larger part of a small bit's step
xsn2_b0 n2_b0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.175 l=0.15 ad=0.3412 as=0.3412 pd=2.968 ps=2.968 $ on-resistance times capacitance under 20 ps
xcn2_b1 n2 n2_b1 sky130_fd_pr__cap_mim_m3_1 w=3.36 l=3.36 $ 2 units of the bank, 5% over its share of area because the plate's fixed wiring takes a larger part of a small bit's step
xsn2_b1 n2_b1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.355 l=0.15 ad=0.6824 as=0.6824 pd=5.321 ps=5.321 $ on-resistance times capacitance under 20 ps
xcn2_b2 n2 n2_b2 sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73 $ 4 units of the bank, 1.5% over its share of area because the plate's fixed wiring takes a larger part of a small bit's step
xsn2_b2 n2_b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.705 l=0.15 ad=1.365 as=1.365 pd=10.03 ps=10.03 $ on-resistance times capacitance under 20 ps
xsn2_clip2 n2 vctrl n2_clip2 vss sky130_fd_pr__nfet_03v3_nvt w=0.66 l=0.7 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn2_clip2 n2_clip2 n2_b2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ clip leg, sized to the slice's share of the bank
xcn2_b3 n2 n2_b3 sky130_fd_pr__cap_mim_m3_1 w=6.705 l=6.705 $ 8 units of the bank
xsn2_b3 n2_b3 b3 vss vss sky130_fd_pr__nfet_01v8 w=9.41 l=0.15 nf=2 ad=1.365 as=2.73 pd=10.03 ps=20.06 $ on-resistance times capacitance under 20 ps
xsn2_clip3 n2 vctrl n2_clip3 vss sky130_fd_pr__nfet_03v3_nvt w=1.38 l=0.7 ad=0.4002 as=0.4002 pd=3.34 ps=3.34 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn2_clip3 n2_clip3 n2_b3 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 $ clip leg, sized to the slice's share of the bank
xcn2_b4 n2 n2_b4 sky130_fd_pr__cap_mim_m3_1 w=9.545 l=9.545 $ 16 units of the bank
xsn2_b4 n2_b4 b4 vss vss sky130_fd_pr__nfet_01v8 w=18.82 l=0.15 nf=4 ad=2.73 as=4.095 pd=20.06 ps=30.08 $ on-resistance times capacitance under 20 ps
xsn2_clip4 n2 vctrl n2_clip4 vss sky130_fd_pr__nfet_03v3_nvt w=2.86 l=0.7 ad=0.8294 as=0.8294 pd=6.3 ps=6.3 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn2_clip4 n2_clip4 n2_b4 sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41 $ clip leg, sized to the slice's share of the bank
xcn2_b5 n2 n2_b5 sky130_fd_pr__cap_mim_m3_1 w=13.565 l=13.565 $ 32 units of the bank
xsn2_b5 n2_b5 b5 vss vss sky130_fd_pr__nfet_01v8 w=37.64 l=0.15 nf=8 ad=5.459 as=6.824 pd=40.11 ps=50.14 $ on-resistance times capacitance under 20 ps
xsn2_clip5 n2 vctrl n2_clip5 vss sky130_fd_pr__nfet_03v3_nvt w=5.61 l=0.7 ad=1.6269 as=1.6269 pd=11.8 ps=11.8 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn2_clip5 n2_clip5 n2_b5 sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 $ clip leg, sized to the slice's share of the bank
xsn2_clipbase n2 vctrl n2_clipbase vss sky130_fd_pr__nfet_03v3_nvt w=4.37 l=0.7 ad=1.2673 as=1.2673 pd=9.32 ps=9.32 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn2_clipbase n2_clipbase vss sky130_fd_pr__cap_mim_m3_1 w=2.73 l=2.73 $ clip leg, sized to the slice's share of the bank

* n3 load
xcn3_fix n3 vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ sets band 0 near 970 MHz at ss with vctrl at vdda/6 on the extracted ring, 8% above 896
xcn3_b0 n3 n3_b0 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39 $ 1 unit of the bank, 11% over its share of area because the plate's fixed wiring takes a larger part of a small bit's step
xsn3_b0 n3_b0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.175 l=0.15 ad=0.3412 as=0.3412 pd=2.968 ps=2.968 $ on-resistance times capacitance under 20 ps
xcn3_b1 n3 n3_b1 sky130_fd_pr__cap_mim_m3_1 w=3.36 l=3.36 $ 2 units of the bank, 5% over its share of area because the plate's fixed wiring takes a larger part of a small bit's step
xsn3_b1 n3_b1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.355 l=0.15 ad=0.6824 as=0.6824 pd=5.321 ps=5.321 $ on-resistance times capacitance under 20 ps
xcn3_b2 n3 n3_b2 sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73 $ 4 units of the bank, 1.5% over its share of area because the plate's fixed wiring takes a larger part of a small bit's step
xsn3_b2 n3_b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.705 l=0.15 ad=1.365 as=1.365 pd=10.03 ps=10.03 $ on-resistance times capacitance under 20 ps
xsn3_clip2 n3 vctrl n3_clip2 vss sky130_fd_pr__nfet_03v3_nvt w=0.66 l=0.7 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn3_clip2 n3_clip2 n3_b2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ clip leg, sized to the slice's share of the bank
xcn3_b3 n3 n3_b3 sky130_fd_pr__cap_mim_m3_1 w=6.705 l=6.705 $ 8 units of the bank
xsn3_b3 n3_b3 b3 vss vss sky130_fd_pr__nfet_01v8 w=9.41 l=0.15 nf=2 ad=1.365 as=2.73 pd=10.03 ps=20.06 $ on-resistance times capacitance under 20 ps
xsn3_clip3 n3 vctrl n3_clip3 vss sky130_fd_pr__nfet_03v3_nvt w=1.38 l=0.7 ad=0.4002 as=0.4002 pd=3.34 ps=3.34 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn3_clip3 n3_clip3 n3_b3 sky130_fd_pr__cap_mim_m3_1 w=1.66 l=1.66 $ clip leg, sized to the slice's share of the bank
xcn3_b4 n3 n3_b4 sky130_fd_pr__cap_mim_m3_1 w=9.545 l=9.545 $ 16 units of the bank
xsn3_b4 n3_b4 b4 vss vss sky130_fd_pr__nfet_01v8 w=18.82 l=0.15 nf=4 ad=2.73 as=4.095 pd=20.06 ps=30.08 $ on-resistance times capacitance under 20 ps
xsn3_clip4 n3 vctrl n3_clip4 vss sky130_fd_pr__nfet_03v3_nvt w=2.86 l=0.7 ad=0.8294 as=0.8294 pd=6.3 ps=6.3 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn3_clip4 n3_clip4 n3_b4 sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41 $ clip leg, sized to the slice's share of the bank
xcn3_b5 n3 n3_b5 sky130_fd_pr__cap_mim_m3_1 w=13.565 l=13.565 $ 32 units of the bank
xsn3_b5 n3_b5 b5 vss vss sky130_fd_pr__nfet_01v8 w=37.64 l=0.15 nf=8 ad=5.459 as=6.824 pd=40.11 ps=50.14 $ on-resistance times capacitance under 20 ps
xsn3_clip5 n3 vctrl n3_clip5 vss sky130_fd_pr__nfet_03v3_nvt w=5.61 l=0.7 ad=1.6269 as=1.6269 pd=11.8 ps=11.8 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn3_clip5 n3_clip5 n3_b5 sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 $ clip leg, sized to the slice's share of the bank
xsn3_clipbase n3 vctrl n3_clipbase vss sky130_fd_pr__nfet_03v3_nvt w=4.37 l=0.7 ad=1.2673 as=1.2673 pd=9.32 ps=9.32 $ native, so the leg adds capacitance from the bottom of the control window at every corner (threshold about -0.25 to 0 V against 0.39 to 0.57 V for lvt), and 0.7 um long because the kit's 0.5 to 0.6 um native bins give NaN in .noise at -40 C
xcn3_clipbase n3_clipbase vss sky130_fd_pr__cap_mim_m3_1 w=2.73 l=2.73 $ clip leg, sized to the slice's share of the bank

* tap buffer
xtp1 tap n3 vcore vcore sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switching threshold near mid-rail, sets the duty of clk_out
xtn1 tap n3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switching threshold near mid-rail, sets the duty of clk_out
xtp2 ck tap vcore vcore sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives div16, outdiv and the wire
xtn2 ck tap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives div16, outdiv and the wire

.ends
