* tolmir_clamp: power-up clamp on VOUT, and hold of G and H while the chain is out
.subckt tolmir_clamp VIN AGND PGND VREF FB G H IB_CMP

* tail, from the comparison bias diode (10 uA, W/L 1)
* 8 uA nominal. At 0.1 to 0.2 V across it the tail sits below VDSAT and
* gives 5 uA (ss_cold) to 6.6 uA (ff_hot), which only scales the clamp's gain.
xtail TAIL IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=1.6 l=2 nf=1
+ ad=0.464 as=0.464 pd=3.78 ps=3.78

* input pair
* lvt at gm/ID 25 (tt) to 29 (ss_cold), so TAIL stays near 0.1 V at ss_cold.
* The FB side is 10 % narrower than the VREF side. With the dead zone below
* this puts the start of conduction (100 nA into H) 13.4 to 15.1 mV over VREF
* (2.2 to 2.5 %), well clear of the 3.1 mV at which A1 holds FB at ss_cold.
xin_fb DF FB TAIL AGND sky130_fd_pr__nfet_01v8_lvt w=36 l=1 nf=2
+ ad=5.22 as=10.44 pd=38.32 ps=76.64
xin_ref DR VREF TAIL AGND sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2
+ ad=5.8 as=11.6 pd=42.32 ps=84.64

* diode loads and their copies
* gm/ID 7.5 at 3 uA (tt table 4 um at L 2). Every node of the clamp is a
* diode or a current difference, so its transconductance stays defined.
xld_fb DF DF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xld_ref DR DR VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp_fb N DF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp_ref NR DR VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr NR NR AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xns N NR AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* FB side against half the VREF side
* NE is high unless FB is 6.7 mV (ss_cold) to 21.6 mV (ff_hot) under VREF, as
* it is while the chain is out. The sink keeps NE low when VIN is too low for
* the pair to work.
xcp_en NE DF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xns_en NE NR AGND AGND sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xne_pd NE IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* difference and dead zone
* About 0.5 uA must flow before anything reaches H, so the output devices
* stay cut off in regulation (0.1 nA into H at tt; the leak of xout at 105 C is
* cancelled below).
xdz N IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd N N AGND AGND sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output mirrors into H, gain 70
* 100 uA at 29 mV (ss_cold) to 42 mV (ff_hot) over VREF, 180 uA or more at
* full steering. At gain 100 the clamp and A1 together rang at 11 MHz while
* A3 took H over (120 mA, no load, tt and ss_cold), and with the gain of a
* comparator the clamp cycled with a 0.4 us period.
xnm P N AGND AGND sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd P P VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xout H P VIN VIN sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=4
+ ad=4.06 as=6.09 pd=30.32 ps=43.74

* leak canceller for xout
* At fast PMOS and 105 C the lvt xout leaks 160 nA with P at VIN, which hides
* the onset. An off copy of it, gate on VIN, feeds a 1:1 mirror that takes
* the same current back out of H.
xlk LK VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=4
+ ad=4.06 as=6.09 pd=30.32 ps=43.74
xlkd LK LK AGND AGND sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlko H LK AGND AGND sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* chain-out detector
* A fifth of a pass unit sees the array's VSG. While the chain runs it could
* carry 16 uA or more and OK stays at VIN. Once the chain stops, VIN falls to
* VOUT with G near AGND, the copy drops under 4 uA and BROWN rises, unless NE
* says FB is near or over VREF.
xrep OK G VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xok OK IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbu BROWN OK VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd BROWN IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbk BROWN NE AGND AGND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch of the hold
* Once BROWN is up, xlt holds OK low, so that only NE ends the hold. With G
* held at AGND the replica sees the whole of VIN as gate drive, and after a
* 1 ms outage at ss_cold it let go while the returning chain was still
* dragging G up. At 1/0.5 it keeps OK under 0.1 V against the replica with
* VIN at 1.4 V.
xlt OK BROWN AGND AGND sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold of G and H
* As the power-up pull-downs in tolmir_bias. Without them the returning
* chain current drags G up through the array's Cgs and VIN passes 2 V.
xgb G BROWN AGND AGND sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6
+ ad=8.7 as=11.6 pd=63.06 ps=84.12
xhb H BROWN PGND AGND sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
