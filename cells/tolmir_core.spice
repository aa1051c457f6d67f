* tolmir_core: pass array, sense unit, equaliser and cascode
.subckt tolmir_core VIN G VOUT ISNS AGND IB_EQ EQ_OUT EQ_GATE

* pass array
* 1000 units of 2 x 20/1 as one device, with mult beside m because the kit
* takes only mult into its mismatch terms. L = 1 sets W.L = 40 um2 a unit
* at gm/ID 7, which keeps G at 0.16 V or more at ss_cold, 80 mA.
xpass VOUT G VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 m=1000 mult=1000
+ ad=5.8 as=11.6 pd=41.16 ps=82.32

* sense unit, same unit as the array, 1/1000 of its current
xsense S G VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2
+ ad=5.8 as=11.6 pd=41.16 ps=82.32

* cascode, own well on S
* lvt at gm/ID 11; W/L = 80/0.35 keeps its gate at 0.3 V or more with
* 1.0 V out at ss_cold
xcas ISNS EQ_GATE S S sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=4
+ ad=11.6 as=11.6 pd=85.2 ps=85.2

* equaliser bias, 10 uA in, 10 uA tail, gm/ID 10
xeq_ref IB_EQ IB_EQ AGND AGND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xeq_tail TAIL IB_EQ AGND AGND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* equaliser input pair, VOUT on the pull-up side
* gm/ID about 20 at 5 uA, W.L = 40 um2 for offset
xeq_inp PA VOUT TAIL AGND sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2
+ ad=2.9 as=5.8 pd=21.16 ps=42.32
xeq_inn PB S TAIL AGND sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2
+ ad=2.9 as=5.8 pd=21.16 ps=42.32

* pmos loads and output mirrors
* lvt at gm/ID 7 (tt) to 9 (ss_cold) for headroom and matching: the pair
* drains sit one VSG (0.90 V at ss_cold) below VIN, which leaves the input
* pair 90 mV of saturation margin at ss_cold, 80 mA
xeq_pa PA PA VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
xeq_pb PB PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
xeq_up EQ_OUT PA VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
xeq_pm PM PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58

* nmos mirror to the output
* gm/ID 10; pulls EQ_OUT down to 0.1 V, below the 0.3 V cascode gate
xeq_nd PM PM AGND AGND sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xeq_dn EQ_OUT PM AGND AGND sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* equaliser compensation, 2.1 pF dominant pole on the cascode gate
xeq_cc EQ_GATE AGND sky130_fd_pr__cap_mim_m3_1 w=30 l=35
.ends
