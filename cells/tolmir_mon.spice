* tolmir_mon: shunt-current monitor, sense drain held at VOUT, copy into IMON
.subckt tolmir_mon VIN VOUT MSNS MSNS_AMP IMON MRG AGND IB_CMP

* sense feed Mr, 99 units of 16/8
* The sense finger takes up to 1.2 mA in range and 2.1 mA with VIN clamped
* near 1.93 V. At ss_cold Mr needs 1.02 V of VSG at 80 mA (0.30 V of VSD)
* and 1.09 V at 120 mA, which leaves MRG 0.48 V or more above AGND. 99
* units, because PGND carries the sense finger's current too (100 + 1
* fingers against 99 units gives 9999). The USP's detector Mu is sized
* against this unit at the same L, so the knee moves if either changes alone.
xmr MSNS MRG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 m=99 mult=99
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* output copy Mout, one unit of Mr, I_shunt / 10000
* Mout carries 1 uA at 10 mA of shunt, so its threshold mismatch sets the
* ratio's spread there. The long unit runs at a gm/ID near 11 and spreads
* about 1 % (an 8/1 unit ran near 16 and spread 6 %). Stacks of short units
* are no substitute, because DIBL leaves a stack 7 to 25 % below one unit.
xmout DOUT MRG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode on Mout, own well on DOUT
* A5 holds DOUT at MSNS, so Mout sees Mr's VSD whatever IMON does. The gate
* sits near 0.6 V at 1.0 V out, under a 5T output's reach.
xcas IMON CG DOUT DOUT sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* A4 bias, 10 uA tail from the comparison diode (2/2)
xa4_tail T4 IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* A4 pair, sense drain on the pull-up side
* Symmetric OTA, so MRG can swing from 0.15 V to within 0.15 V of VIN: Mr's
* VSG runs from 0.36 V (fs_hot, 10 mA) to 1.09 V (ss_cold, 120 mA).
xa4_s P4 MSNS_AMP T4 AGND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4_r Q4 VOUT T4 AGND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* A4 PMOS pair for low VOUT
* An overload or a slow chain ramp takes VOUT to where the load takes the
* chain less the knee, down to 0.4 V and below, and the NMOS pair's tail
* starves under about 0.7 V (ss_cold). The lvt PMOS pair holds the sense drain
* there. Each drain is folded onto the opposite side's load, the VOUT side
* onto P4 (pull-up) and the sense side onto Q4 (pull-down). Its 4 uA tail
* copies a 2 uA leg off the comparison diode.
xa4_pb PB4 IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4_pbd PB4 PB4 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4_pt TP4 PB4 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xa4_ps NS4 MSNS_AMP TP4 VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xa4_pr NR4 VOUT TP4 VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* fold diodes and copies, lvt
* Weak inversion at 2 uA keeps the diodes low, so the PMOS pair keeps some VSD
* with VOUT near 0.
xa4_nds NS4 NS4 AGND AGND sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xa4_fq Q4 NS4 AGND AGND sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xa4_ndr NR4 NR4 AGND AGND sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xa4_fp P4 NR4 AGND AGND sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* A4 loads and mirrors
xa4_lp P4 P4 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=21.16 ps=42.32
xa4_lq Q4 Q4 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=21.16 ps=42.32
xa4_up MRG P4 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=21.16 ps=42.32
xa4_pm M4 Q4 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2
+ ad=2.9 as=5.8 pd=21.16 ps=42.32
xa4_nd M4 M4 AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4_dn MRG M4 AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold-loop compensation, Miller from MRG to the sense drain
xa4_cc MRG MSNS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* A5 bias, 5 uA tail
xa5_tail T5 IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* A5 pair, MSNS on the pull-up side
xa5_m P5 MSNS T5 AGND sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=9.16 ps=18.32
xa5_d Q5 DOUT T5 AGND sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=9.16 ps=18.32

* A5 loads and mirrors
xa5_lp P5 P5 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xa5_lq Q5 Q5 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xa5_up CG P5 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xa5_pm M5 Q5 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xa5_nd M5 M5 AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xa5_dn CG M5 AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* A5 compensation on the cascode gate
xa5_cc CG AGND sky130_fd_pr__cap_mim_m3_1 w=30 l=35

* wire estimates
cw_mrg MRG AGND 100f
cw_dout DOUT AGND 20f
.ends
