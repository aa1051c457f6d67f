* tolmir_usp: under-shunt protection, shunt-current knee into an injector on FB
.subckt tolmir_usp VIN MRG FB AGND IB_CMP

* detector copy Mu, an eighth of a unit of Mr
* With the reference below the knee sits near 7 mA of shunt at tt. Mu works at
* VIN - U, not at Mr's VSD, so the copy ratio is only roughly 1/8.
xmu U MRG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=8 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* knee reference, about 240 nA from the comparison diode (2/2)
* Two 0.42/8 in series, as one device of L = 16 past the kit's longest bin.
xref1 U IB_CMP RA AGND sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref2 RA IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrator, 39 pF
* N_u C_u is kept large because the sensed current carries COUT's current.
* The cost is a slow entry: U slews at about 6 mV/us.
xcu U VIN sky130_fd_pr__cap_mim_m3_1 w=140 l=140

* hold of U just above the injector's threshold
* The replica is two injectors at 0.5 uA. The clamp is a thirty-second of its
* gate diode, so U sits some 100 mV over the replica's gate in regulation and
* the injector stays in the tens of nA. At ff_hot the lvt replica needs under
* 0.1 V of VSG and the hold gives way to Mu, which lifts U near VIN.
xrep_sink CL IB_CMP AGND AGND sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep A A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8
+ ad=23.2 as=23.2 pd=168.32 ps=168.32
xrep_d CL CL A VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xclamp AGND CL U VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* low-pass into the injector
* Above 1/(2 pi R_L C_out) the sensed shunt current carries COUT's current,
* so the loop gain would stay flat up to the voltage loop's peak near
* 200 kHz. The pole rolls it off there. It sits behind U, not on Mu's gate,
* so that Mu follows Mr at once when the shunt turns on at power-up.
xrf U UG AGND sky130_fd_pr__res_high_po_0p35 l=1500
xcf UG VIN sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* injector, degenerated, 30 kohm
* Reach for 9 ohm at 80 mA and 1.2 V (0.55 V under the setting, 18 uA into
* FB) at ss_cold, with U near 0.16 V.
xrdeg VIN SI AGND sky130_fd_pr__res_high_po_0p35 l=30
xinj FB UG SI SI sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=4
+ ad=11.6 as=11.6 pd=84.64 ps=84.64

* wire estimates
cw_u U AGND 50f
.ends
