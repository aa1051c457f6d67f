* tolmir_ovp: overvoltage clamp's divider and amplifier, driving the clamp's replica on CG
.subckt tolmir_ovp VIN AGND VREF TAP IN IB_CMP CG

* divider, 11 units over 5
* 114 kohm units, 1.0 uA at 1.90 V. The lower units are 1 um longer, so the
* tap is 241/769 of VIN and the onset (1 mA) sits at 1.918 to 1.923 V over
* the corners, with the 3 mV over balance that the output stage needs.
xrt1 VIN rt1 AGND sky130_fd_pr__res_high_po_0p69 l=240
xrt2 rt1 rt2 AGND sky130_fd_pr__res_high_po_0p69 l=240
xrt3 rt2 rt3 AGND sky130_fd_pr__res_high_po_0p69 l=240
xrt4 rt3 rt4 AGND sky130_fd_pr__res_high_po_0p69 l=240
xrt5 rt4 rt5 AGND sky130_fd_pr__res_high_po_0p69 l=240
xrt6 rt5 rt6 AGND sky130_fd_pr__res_high_po_0p69 l=240
xrt7 rt6 rt7 AGND sky130_fd_pr__res_high_po_0p69 l=240
xrt8 rt7 rt8 AGND sky130_fd_pr__res_high_po_0p69 l=240
xrt9 rt8 rt9 AGND sky130_fd_pr__res_high_po_0p69 l=240
xrt10 rt9 rt10 AGND sky130_fd_pr__res_high_po_0p69 l=240
xrt11 rt10 TAP AGND sky130_fd_pr__res_high_po_0p69 l=240
xrb1 TAP rb1 AGND sky130_fd_pr__res_high_po_0p69 l=241
xrb2 rb1 rb2 AGND sky130_fd_pr__res_high_po_0p69 l=241
xrb3 rb2 rb3 AGND sky130_fd_pr__res_high_po_0p69 l=241
xrb4 rb3 rb4 AGND sky130_fd_pr__res_high_po_0p69 l=241
xrb5 rb4 AGND AGND sky130_fd_pr__res_high_po_0p69 l=241

* feed-forward capacitors
* The tap follows VIN's edges without the divider's 1.2 us pole. The input
* pair's gate adds about 0.6 pF at the tap, so xcfb is smaller than the
* divider's ratio asks: on a fast rise the tap leads by 13 % (ss_cold) to
* 21 % (ff_hot) of the rise, and the clamp comes in about 30 mV earlier on a
* 100 to 240 mA step. At w=20 l=55 the tap lagged 3.5 %. An 80 to 120 mA
* step in regulation leaves the clamp under 10 nA (ff_hot).
xcft VIN TAP sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xcfb TAP AGND sky130_fd_pr__cap_mim_m3_1 w=20 l=25

* first stage
* The tail sits at 0.07 to 0.17 V, below its VDSAT, and gives 4.2 uA at
* 1.65 V (tt), 3.2 uA (ss_cold) to 4.9 uA (ff_hot). The pair at L 4 has the
* gate area of a 16/8 pair and a higher gm/ID, which the step's peak needs.
xtail TAIL IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=1.35 l=2 nf=1
+ ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xin_ref OD VREF TAIL AGND sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=2
+ ad=4.64 as=9.28 pd=33.16 ps=66.32
xin_tap O1 IN TAIL AGND sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=2
+ ad=4.64 as=9.28 pd=33.16 ps=66.32
xld OD OD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2
+ ad=2.32 as=4.64 pd=17.16 ps=34.32
xlm O1 OD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2
+ ad=2.32 as=4.64 pd=17.16 ps=34.32

* dominant pole at O1
* To AGND, not to VIN: when VIN rises faster than the first stage can
* follow, the rise reaches the output stage's VSG at once. At 5x5 the loop
* at 240 mA crossed at 22 MHz with 31 to 40 degrees, and at 4x4 the clamp's
* turn-on kicked VIN down and back up to 2.06 V at ff_cold.
xcc O1 AGND sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* output stage
* Standard Vt, so that it is off wherever O1 rests. At 1.90 V O1 sits only
* 0.17 to 0.26 V under VIN, where the lvt 2/0.5 used before carried 1.5 to
* 2 uA at fs_hot, past the dead-zone sink, and the clamp drew 3.2 mA. This
* device leaks under 0.1 uA there and takes 2 uA from VSG 0.67 V (fs_hot)
* to 1.09 V (sf, -40 C). L 0.25 rather than 0.5 saves O1 about 0.1 V of
* travel on a fast step. 70 mA at VSG 0.98 V (fs_hot) to 1.38 V (sf, -40 C).
xcs CG O1 VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* dead zone, 2 uA
* Takes the output stage's first microamps before they reach the replica.
xdz CG IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold before the bias runs
* Until IB_CMP carries current, Z is high, ZB low and xhold ties O1 to
* VIN, so the output stage and the clamp stay off. 0.9 uA once running.
* At L 20 this pfet_01v8 bin has a negative Pclm at ss_cold, so L is 15.
xzu Z AGND VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzd Z IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiu ZB Z VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xid ZB Z AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold O1 ZB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
