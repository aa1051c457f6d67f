* tolmir_ovp: overvoltage clamp from VIN to PGND
.subckt tolmir_ovp VIN AGND PGND VREF TAP IN IB_CMP

* divider, 11 units over 5
* 57 kohm units, 2.1 uA at 1.90 V. Tap at 5/16 of VIN puts the onset
* (1 mA) at 1.911 V (ff_hot) to 1.918 V (ss_cold).
xrt1 VIN rt1 AGND sky130_fd_pr__res_high_po_0p69 l=120
xrt2 rt1 rt2 AGND sky130_fd_pr__res_high_po_0p69 l=120
xrt3 rt2 rt3 AGND sky130_fd_pr__res_high_po_0p69 l=120
xrt4 rt3 rt4 AGND sky130_fd_pr__res_high_po_0p69 l=120
xrt5 rt4 rt5 AGND sky130_fd_pr__res_high_po_0p69 l=120
xrt6 rt5 rt6 AGND sky130_fd_pr__res_high_po_0p69 l=120
xrt7 rt6 rt7 AGND sky130_fd_pr__res_high_po_0p69 l=120
xrt8 rt7 rt8 AGND sky130_fd_pr__res_high_po_0p69 l=120
xrt9 rt8 rt9 AGND sky130_fd_pr__res_high_po_0p69 l=120
xrt10 rt9 rt10 AGND sky130_fd_pr__res_high_po_0p69 l=120
xrt11 rt10 TAP AGND sky130_fd_pr__res_high_po_0p69 l=120
xrb1 TAP rb1 AGND sky130_fd_pr__res_high_po_0p69 l=120
xrb2 rb1 rb2 AGND sky130_fd_pr__res_high_po_0p69 l=120
xrb3 rb2 rb3 AGND sky130_fd_pr__res_high_po_0p69 l=120
xrb4 rb3 rb4 AGND sky130_fd_pr__res_high_po_0p69 l=120
xrb5 rb4 AGND AGND sky130_fd_pr__res_high_po_0p69 l=120

* feed-forward capacitors in the divider's ratio
* The tap follows VIN's edges without the divider's 0.2 Mohm pole, and
* steps of the chain below the onset do not reach it early.
xcft VIN TAP sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xcfb TAP AGND sky130_fd_pr__cap_mim_m3_1 w=20 l=55

* first stage
* 4.0 uA tail from the comparison bias diode (tt), with 0.09 V across it.
* At 3.2 uA VIN peaked 4 mV higher in the 100 to 240 mA step at tt.
* Pair and mirror are sized for matching: the onset's sigma is 1.4 mV at
* the tap over 30 samples at tt.
xtail TAIL IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=1.6 l=2 nf=1
+ ad=0.464 as=0.464 pd=3.78 ps=3.78
xin_ref OD VREF TAIL AGND sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=2
+ ad=2.32 as=4.64 pd=17.16 ps=34.32
xin_tap O1 IN TAIL AGND sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=2
+ ad=2.32 as=4.64 pd=17.16 ps=34.32
xld OD OD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2
+ ad=2.32 as=4.64 pd=17.16 ps=34.32
xlm O1 OD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2
+ ad=2.32 as=4.64 pd=17.16 ps=34.32

* dominant pole at O1
* To AGND, not to VIN: when VIN rises faster than the first stage can
* follow, the rise reaches the output stage's VSG at once. At ff_hot this
* takes 9 mV off the peak of a 100 to 240 mA step, and the margin is 89
* degrees or more at 240 mA.
xcc O1 AGND sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* output stage
* lvt, so that O1 leaves its rail by only 0.1 to 0.5 V before the clamp
* conducts. 80 uA at VSG 1.27 V when the clamp takes 104 mA (tt).
xcs CG O1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* dead zone, 2 uA
* In regulation O1 sits only 0.17 to 0.20 V under VIN, and at ff_hot the
* output stage then leaks 1.6 uA. The sink takes it before it reaches the
* replica, so the clamp carries 0.3 uA at 1.90 V.
xdz CG IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica and clamp, 1:952
* CG is a diode node, so the clamp's gate adds no slow pole and CG
* is at PGND whenever the output stage is off. 400 um take 104 mA at
* VGS 1.28 V (tt) and 114 mA at 1.37 V (ss_cold).
xrep CG CG PGND PGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp VIN CG PGND PGND sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 m=40 mult=40
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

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
