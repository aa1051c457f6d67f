* tolmir_shunt: current comparison and A3, which drives the shunt device in tolmir_m4
.subckt tolmir_shunt VIN VOUT ISNS IREF AGND H IB_CMP

* comparison node
* Isense and Iref meet with a 40 uA standing current, so the diode
* (gm/ID 10) carries 40 uA plus their difference and never starves at
* balance. Iref joins on a metal1 strap.
rjoin ISNS IREF sky130_fd_pr__res_generic_m1 w=0.5 l=5
xcmp_d ISNS ISNS AGND AGND sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* bias, 10 uA in, gm/ID 4 to 7 for matching
xcmp_ref IB_CMP IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_sink PR IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_pr PR PR VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* standing currents, 40 uA each, matched pair
* the H side also sets how fast H rises when the shunt must take over
xcmp_pb ISNS PR VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xcmp_ph H PR VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* A3 output, mirror of the comparison diode
* H sees about 200 kohm, so a 0.3 V swing of H costs 1.5 uA of law error
xcmp_out H ISNS AGND AGND sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* lag-lead at H, Miller to VOUT
* 100 pF and 14 kohm: zero near 112 kHz, below the 320 kHz crossover of the
* hot fast-PMOS corner; the lead resistor is kept low so that its pole with
* the shunt device's 4 pF gate sits near 3 MHz, and a larger one costs the
* loop with VIN held 8 deg at ff and -40 C
xsh_rz H HZ AGND sky130_fd_pr__res_high_po_0p35 l=11.5
xsh_cc HZ VOUT sky130_fd_pr__cap_mim_m3_1 w=200 l=250

* wire estimate
cw_cmp ISNS AGND 50f
.ends
