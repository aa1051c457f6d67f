* tolmir_ea: error amplifier A1 with source-follower gate buffer
.subckt tolmir_ea VIN AGND VREF FB G IB_EA IB_BUF

* tail, 10 uA in, 20 uA out
* The pair leaves the tail only 0.11 V at ss_cold (0.18 V at tt), so it runs
* at W/L 320 and gm/ID 28 there, where VDSAT is 38 mV. Its low VDS against
* the diode's costs 7 % of the mirrored current at tt and 12 % at ss_cold.
xea_ref IB_EA IB_EA AGND AGND sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16
+ ad=23.2 as=26.1 pd=169.28 ps=185.22
xea_tail TAIL IB_EA AGND AGND sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32
+ ad=46.4 as=49.3 pd=338.56 ps=349.86

* input pair
* lvt at gm/ID 24 (tt) to 28 (ss_cold), W.L = 120 um2 for offset. A wider
* pair would lift TAIL further, but its drain and gate capacitance at A and FB
* cost phase in the loop with VIN held by a parallel macro. The bodies sit on
* TAIL in an isolated p-well instead, which lifts TAIL by 15 mV at slow NMOS
* and -40 C (the tail keeps 63 mV of margin there) and costs the loop with
* VIN held 0.7 deg at ff and -40 C. cw_dnw is the well's junction to its deep
* n-well on VIN, about 26 x 26 um.
xea_inp DA FB TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=6
+ ad=17.4 as=23.2 pd=123.48 ps=162.32
xea_inn A VREF TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=120 l=1 nf=6
+ ad=17.4 as=23.2 pd=123.48 ps=162.32
cw_dnw TAIL VIN 0.2p

* pmos mirror load
* gm/ID 7, VSG 0.76 V at tt. At 80 mA DA sits 0.12 V below A (G plus the
* buffer VGS) at tt and 0.22 V at ss_cold, which gives a systematic offset of
* 1.6 mV at tt, 3.1 mV at ss_cold and 0.3 mV at ff_hot.
xea_pd DA DA VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=3 nf=2
+ ad=2.03 as=4.06 pd=14.58 ps=29.16
xea_pm A DA VIN VIN sky130_fd_pr__pfet_01v8_lvt w=14 l=3 nf=2
+ ad=2.03 as=4.06 pd=14.58 ps=29.16

* lag-lead at A
* 50 pF and 28 kohm at tt: pole near 9 kHz, zero near 116 kHz, mid-band
* gain gm1.Rz about 6. Rz also sets the pole with the capacitance at A, which
* the loop with VIN held needs high: at 31 kohm it kept only 44.7 deg at ff
* and -40 C. With 40 pF, slow NMOS, fast PMOS and 105 C put the crossover at
* 320 kHz, too close to the zero, and the margin fell to 43 deg.
xea_rz A AZ AGND sky130_fd_pr__res_high_po_0p35 l=27
xea_cz AZ AGND sky130_fd_pr__cap_mim_m3_1 w=100 l=250

* gate buffer
* lvt follower at gm/ID 18, drain on VIN. The 80 uA sink must hold G
* against the pass array's 0.35 nF Cgs while VIN rises at 0.1 V/us with the
* array in triode near the end of power-up, else G follows VIN and the
* chain current lifts VIN past 1.95 V.
xbuf_f VIN A G AGND sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4
+ ad=5.8 as=8.7 pd=42.32 ps=61.74

* sink bias, a replica of the follower stacked on the mirror diode
* The replica runs at a quarter of the follower's 2 uA/um, which puts IB_BUF
* 65 to 85 mV lower than a full follower VGS over the mirror gate would. At
* slow NMOS, fast PMOS and -40 C with 80 mA, VIN is 1.51 V and IB_BUF 1.25 V,
* which leaves the bias outputs that feed it 0.26 V of VSD against a VDSAT of
* 0.16 V. The diode runs at W/L 10 and L 2 because the sink works at VDS = G,
* 0.16 V at ss_cold. The sink carries 77 to 78 uA at the three specified
* corners, and 110 uA at 105 C with res low, where the bias gives 13.7 uA.
xbuf_rep IB_BUF IB_BUF BREF AGND sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xbuf_ref BREF BREF AGND AGND sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2
+ ad=2.9 as=5.8 pd=21.16 ps=41.16
xbuf_sink G BREF AGND AGND sky130_fd_pr__nfet_01v8_lvt w=160 l=2 nf=16
+ ad=23.2 as=26.1 pd=169.28 ps=185.22

* floor for A
* While FB is below VREF, A1 would pull A to its tail and G would have to
* travel a full VGS further at the end of power-up. The clamp takes A1's
* whole tail current and holds A at 0.37 V at tt (0.46 V at ss_cold, 0.29 V
* at ff_hot), 0.2 V or more under the follower's VGS, so G stays at AGND. Its
* width sets the floor against IB_BUF, so the two change together. In
* regulation its VGS is 0.43 V and it leaks 0.2 nA into A (ss_cold, G = 0.16 V).
xbuf_clamp VIN IB_BUF A AGND sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1 nf=1
+ ad=1.015 as=1.015 pd=7.58 ps=7.58

* wire estimates
cw_a A AGND 20f
cw_fb FB AGND 20f
.ends
