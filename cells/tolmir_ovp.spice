* tolmir_ovp: overvoltage clamp, VIN to PGND
.subckt tolmir_ovp VIN AGND PGND VREF TAP IN IB_CMP

* divider, 16 units of 60 kohm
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
xcft VIN TAP sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xcfb TAP AGND sky130_fd_pr__cap_mim_m3_1 w=20 l=55

* first stage
xtail TAIL IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=1.2 l=2 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98
xin_ref OD VREF TAIL AGND sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=2
+ ad=2.32 as=4.64 pd=17.16 ps=34.32
xin_tap O1 IN TAIL AGND sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=2
+ ad=2.32 as=4.64 pd=17.16 ps=34.32
xld OD OD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2
+ ad=2.32 as=4.64 pd=17.16 ps=34.32
xlm O1 OD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2
+ ad=2.32 as=4.64 pd=17.16 ps=34.32
xcc O1 VIN sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* output stage and mirror into the clamp
xcs CG O1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdz CG IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep CG CG PGND PGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp VIN CG PGND PGND sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 m=40 mult=40
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold before the bias runs
xzu Z AGND VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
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
