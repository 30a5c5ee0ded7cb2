* ring

.subckt ring vctrl b0 b1 b2 b3 b4 b5 vbp ck vcore vss

* header
xhead vr vbp vcore vcore sky130_fd_pr__pfet_01v8 w=320 l=0.3 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 $ drops about 0.14 V at 800 MHz, tt, so vcore and vbp both still set the current

* inverters
xp1 n1 n3 vr vcore sky130_fd_pr__pfet_01v8 w=64 l=0.3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ twice minimum length for flicker, width for 5 mW
xn1 n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ half the pmos width for a near 50% node duty
xp2 n2 n1 vr vcore sky130_fd_pr__pfet_01v8 w=64 l=0.3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ twice minimum length for flicker, width for 5 mW
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ half the pmos width for a near 50% node duty
xp3 n3 n2 vr vcore sky130_fd_pr__pfet_01v8 w=64 l=0.3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ twice minimum length for flicker, width for 5 mW
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ half the pmos width for a near 50% node duty

* n1 load
xcn1_fix n1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ sets band 0 near 1.1 GHz at ss
xcn1_b0 n1 n1_b0 sky130_fd_pr__cap_mim_m3_1 w=2.248 l=2.248 $ 1 unit of the bank
xsn1_b0 n1_b0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance times capacitance under 20 ps
xcn1_b1 n1 n1_b1 sky130_fd_pr__cap_mim_m3_1 w=3.241 l=3.241 $ 2 units of the bank
xsn1_b1 n1_b1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance times capacitance under 20 ps
xcn1_b2 n1 n1_b2 sky130_fd_pr__cap_mim_m3_1 w=4.646 l=4.646 $ 4 units of the bank
xsn1_b2 n1_b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on-resistance times capacitance under 20 ps
xcn1_f2 n1 n1_f2 sky130_fd_pr__cap_mim_m3_1 w=1.567 l=1.567 $ fine slice of bit 2, same share of the bit as the base slice has of band 0
xsn1_f2 n1_f2 vctrl n1_b2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ conductance in proportion to its capacitor
xcn1_b3 n1 n1_b3 sky130_fd_pr__cap_mim_m3_1 w=6.632 l=6.632 $ 8 units of the bank
xsn1_b3 n1_b3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ on-resistance times capacitance under 20 ps
xcn1_f3 n1 n1_f3 sky130_fd_pr__cap_mim_m3_1 w=2.278 l=2.278 $ fine slice of bit 3, same share of the bit as the base slice has of band 0
xsn1_f3 n1_f3 vctrl n1_b3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ conductance in proportion to its capacitor
xcn1_b4 n1 n1_b4 sky130_fd_pr__cap_mim_m3_1 w=9.442 l=9.442 $ 16 units of the bank
xsn1_b4 n1_b4 b4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ on-resistance times capacitance under 20 ps
xcn1_f4 n1 n1_f4 sky130_fd_pr__cap_mim_m3_1 w=3.284 l=3.284 $ fine slice of bit 4, same share of the bit as the base slice has of band 0
xsn1_f4 n1_f4 vctrl n1_b4 vss sky130_fd_pr__nfet_01v8_lvt w=0.778 l=2 ad=0.226 as=0.226 pd=2.137 ps=2.137 $ conductance in proportion to its capacitor
xcn1_b5 n1 n1_b5 sky130_fd_pr__cap_mim_m3_1 w=17.978 l=10 $ 32 units of the bank
xsn1_b5 n1_b5 b5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ on-resistance times capacitance under 20 ps
xcn1_f5 n1 n1_f5 sky130_fd_pr__cap_mim_m3_1 w=4.707 l=4.707 $ fine slice of bit 5, same share of the bit as the base slice has of band 0
xsn1_f5 n1_f5 vctrl n1_b5 vss sky130_fd_pr__nfet_01v8_lvt w=1.557 l=2 ad=0.452 as=0.452 pd=3.694 ps=3.694 $ conductance in proportion to its capacitor
xcn1_fbase n1 n1_fbase sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ base fine slice, always present
xsn1_fbase n1_fbase vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=1.65 l=2 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ long and narrow, so the capacitance grows gradually over the window

* n2 load
xcn2_fix n2 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ sets band 0 near 1.1 GHz at ss
xcn2_b0 n2 n2_b0 sky130_fd_pr__cap_mim_m3_1 w=2.248 l=2.248 $ 1 unit of the bank
xsn2_b0 n2_b0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance times capacitance under 20 ps
xcn2_b1 n2 n2_b1 sky130_fd_pr__cap_mim_m3_1 w=3.241 l=3.241 $ 2 units of the bank
xsn2_b1 n2_b1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance times capacitance under 20 ps
xcn2_b2 n2 n2_b2 sky130_fd_pr__cap_mim_m3_1 w=4.646 l=4.646 $ 4 units of the bank
xsn2_b2 n2_b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on-resistance times capacitance under 20 ps
xcn2_f2 n2 n2_f2 sky130_fd_pr__cap_mim_m3_1 w=1.567 l=1.567 $ fine slice of bit 2, same share of the bit as the base slice has of band 0
xsn2_f2 n2_f2 vctrl n2_b2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ conductance in proportion to its capacitor
xcn2_b3 n2 n2_b3 sky130_fd_pr__cap_mim_m3_1 w=6.632 l=6.632 $ 8 units of the bank
xsn2_b3 n2_b3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ on-resistance times capacitance under 20 ps
xcn2_f3 n2 n2_f3 sky130_fd_pr__cap_mim_m3_1 w=2.278 l=2.278 $ fine slice of bit 3, same share of the bit as the base slice has of band 0
xsn2_f3 n2_f3 vctrl n2_b3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ conductance in proportion to its capacitor
xcn2_b4 n2 n2_b4 sky130_fd_pr__cap_mim_m3_1 w=9.442 l=9.442 $ 16 units of the bank
xsn2_b4 n2_b4 b4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ on-resistance times capacitance under 20 ps
xcn2_f4 n2 n2_f4 sky130_fd_pr__cap_mim_m3_1 w=3.284 l=3.284 $ fine slice of bit 4, same share of the bit as the base slice has of band 0
xsn2_f4 n2_f4 vctrl n2_b4 vss sky130_fd_pr__nfet_01v8_lvt w=0.778 l=2 ad=0.226 as=0.226 pd=2.137 ps=2.137 $ conductance in proportion to its capacitor
xcn2_b5 n2 n2_b5 sky130_fd_pr__cap_mim_m3_1 w=17.978 l=10 $ 32 units of the bank
xsn2_b5 n2_b5 b5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ on-resistance times capacitance under 20 ps
xcn2_f5 n2 n2_f5 sky130_fd_pr__cap_mim_m3_1 w=4.707 l=4.707 $ fine slice of bit 5, same share of the bit as the base slice has of band 0
xsn2_f5 n2_f5 vctrl n2_b5 vss sky130_fd_pr__nfet_01v8_lvt w=1.557 l=2 ad=0.452 as=0.452 pd=3.694 ps=3.694 $ conductance in proportion to its capacitor
xcn2_fbase n2 n2_fbase sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ base fine slice, always present
xsn2_fbase n2_fbase vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=1.65 l=2 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ long and narrow, so the capacitance grows gradually over the window

* n3 load
xcn3_fix n3 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ sets band 0 near 1.1 GHz at ss
xcn3_b0 n3 n3_b0 sky130_fd_pr__cap_mim_m3_1 w=2.248 l=2.248 $ 1 unit of the bank
xsn3_b0 n3_b0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance times capacitance under 20 ps
xcn3_b1 n3 n3_b1 sky130_fd_pr__cap_mim_m3_1 w=3.241 l=3.241 $ 2 units of the bank
xsn3_b1 n3_b1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance times capacitance under 20 ps
xcn3_b2 n3 n3_b2 sky130_fd_pr__cap_mim_m3_1 w=4.646 l=4.646 $ 4 units of the bank
xsn3_b2 n3_b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on-resistance times capacitance under 20 ps
xcn3_f2 n3 n3_f2 sky130_fd_pr__cap_mim_m3_1 w=1.567 l=1.567 $ fine slice of bit 2, same share of the bit as the base slice has of band 0
xsn3_f2 n3_f2 vctrl n3_b2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.32 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ conductance in proportion to its capacitor
xcn3_b3 n3 n3_b3 sky130_fd_pr__cap_mim_m3_1 w=6.632 l=6.632 $ 8 units of the bank
xsn3_b3 n3_b3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ on-resistance times capacitance under 20 ps
xcn3_f3 n3 n3_f3 sky130_fd_pr__cap_mim_m3_1 w=2.278 l=2.278 $ fine slice of bit 3, same share of the bit as the base slice has of band 0
xsn3_f3 n3_f3 vctrl n3_b3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.16 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ conductance in proportion to its capacitor
xcn3_b4 n3 n3_b4 sky130_fd_pr__cap_mim_m3_1 w=9.442 l=9.442 $ 16 units of the bank
xsn3_b4 n3_b4 b4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ on-resistance times capacitance under 20 ps
xcn3_f4 n3 n3_f4 sky130_fd_pr__cap_mim_m3_1 w=3.284 l=3.284 $ fine slice of bit 4, same share of the bit as the base slice has of band 0
xsn3_f4 n3_f4 vctrl n3_b4 vss sky130_fd_pr__nfet_01v8_lvt w=0.778 l=2 ad=0.226 as=0.226 pd=2.137 ps=2.137 $ conductance in proportion to its capacitor
xcn3_b5 n3 n3_b5 sky130_fd_pr__cap_mim_m3_1 w=17.978 l=10 $ 32 units of the bank
xsn3_b5 n3_b5 b5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ on-resistance times capacitance under 20 ps
xcn3_f5 n3 n3_f5 sky130_fd_pr__cap_mim_m3_1 w=4.707 l=4.707 $ fine slice of bit 5, same share of the bit as the base slice has of band 0
xsn3_f5 n3_f5 vctrl n3_b5 vss sky130_fd_pr__nfet_01v8_lvt w=1.557 l=2 ad=0.452 as=0.452 pd=3.694 ps=3.694 $ conductance in proportion to its capacitor
xcn3_fbase n3 n3_fbase sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ base fine slice, always present
xsn3_fbase n3_fbase vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=1.65 l=2 ad=0.478 as=0.478 pd=3.88 ps=3.88 $ long and narrow, so the capacitance grows gradually over the window

* tap buffer
xtp1 tap n3 vcore vcore sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ threshold below mid-rail, sets the duty of clk_out
xtn1 tap n3 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ threshold below mid-rail, sets the duty of clk_out
xtp2 ck tap vcore vcore sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives div16, outdiv and the wire
xtn2 ck tap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives div16, outdiv and the wire

* wire loads, estimated
cw_n1 n1 vss 5f
cw_n2 n2 vss 5f
cw_n3 n3 vss 5f
cw_vr vr vss 10f
cw_tap tap vss 1f
.ends
