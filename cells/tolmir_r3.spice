* tolmir_r3: input resistor R3, held at VOFS, with a copy of its current
.subckt tolmir_r3 VIN VOFS IREF AGND IB_FVF FVF_OUT FVF_GATE

* R3 and the input pair, drawn
xarray VIN x VOFS tail load_x load_ofs AGND tolmir_r3_array

* bias diode and cascode gate
* The triode pair below the diode lifts IB_FVF by about 0.23 V, so the
* cascodes leave that much across the sink and copy devices.
* gm/ID 15 (tt table 6.1 um for 10 uA), same density as the cascodes
xmbias1 IB_FVF IB_FVF bias_low AGND sky130_fd_pr__nfet_01v8 w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmbias2 IB_FVF IB_FVF bias_low AGND sky130_fd_pr__nfet_01v8 w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
* triode, sets VDS of the sink and copy
xmbias_low1 bias_low IB_FVF AGND AGND sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbias_low2 bias_low IB_FVF AGND AGND sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, two units of the bias stack, 10 uA
* 5 uA a side keeps the pmos mirror poles above the loop's crossover inside
* the macro
xmtail1 tail IB_FVF tail_low AGND sky130_fd_pr__nfet_01v8 w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmtail2 tail IB_FVF tail_low AGND sky130_fd_pr__nfet_01v8 w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmtail_low1 tail_low IB_FVF AGND AGND sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail_low2 tail_low IB_FVF AGND AGND sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos mirrors
* lvt at W/L 7.5, gm/ID 11 (tt) to 13 (ss_cold). VSG is 0.63 V at tt, 0.82 V
* at ss_cold and 0.87 V at slow PMOS and -40 C, which leaves the input pair in
* saturation with VIN at 1.5 V and X at VOFS. L stays at 2 for the mirror
* poles: 24/4 loads with the same VSG (and a 6/4 pair) took the FVF loop down
* to 38 deg at tt, and 18/2 loads cost it 2 deg at ff_hot where 15/2 cost 1.
xmload_x load_x load_x VIN VIN sky130_fd_pr__pfet_01v8_lvt w=15 l=2 nf=2 ad=2.175 as=4.35 pd=16.16 ps=32.32
xmmirror_x FVF_OUT load_x VIN VIN sky130_fd_pr__pfet_01v8_lvt w=15 l=2 nf=2 ad=2.175 as=4.35 pd=16.16 ps=32.32
xmload_ofs load_ofs load_ofs VIN VIN sky130_fd_pr__pfet_01v8_lvt w=15 l=2 nf=2 ad=2.175 as=4.35 pd=16.16 ps=32.32
xmmirror_ofs turn load_ofs VIN VIN sky130_fd_pr__pfet_01v8_lvt w=15 l=2 nf=2 ad=2.175 as=4.35 pd=16.16 ps=32.32

* nmos mirror
* gm/ID 10 at 5 uA, VGS 0.75 V at tt, near the sink gate (0.66 V) to balance the output
xmturn_in turn turn AGND AGND sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmturn_out FVF_OUT turn AGND AGND sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dominant pole, 10.4 pF, with a lead resistor
* Inside the macro the return path also runs through the regulator, which
* pushes the crossover to 8 to 14 MHz; the 4 kohm zero at 3.7 MHz sits below it.
xrcomp FVF_OUT comp AGND sky130_fd_pr__res_high_po_0p35 l=3.2
xccomp comp AGND sky130_fd_pr__cap_mim_m3_1 w=72 l=72

* level shift
* Drops X by one VGS, so the sink cascode sees a drain near the middle of the IREF range.
* gm/ID 15.6 at 100 uA (tt table 68 um)
xmshift1 x x shift AGND sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmshift2 x x shift AGND sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmshift3 x x shift AGND sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmshift4 x x shift AGND sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sink cascode
* gm/ID 15 at 100 uA (tt table 65 um), ten times the bias diode
xmsink_cas1 shift IB_FVF sink AGND sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmsink_cas2 shift IB_FVF sink AGND sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmsink_cas3 shift IB_FVF sink AGND sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmsink_cas4 shift IB_FVF sink AGND sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sink
* gm/ID 15.5 at 100 uA (tt table 123 um at L 2), long L and large area for the copy ratio
xmsink1 sink FVF_GATE AGND AGND sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmsink2 sink FVF_GATE AGND AGND sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmsink3 sink FVF_GATE AGND AGND sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmsink4 sink FVF_GATE AGND AGND sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* copy, matched to the sink
xmcopy1 copy FVF_GATE AGND AGND sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmcopy2 copy FVF_GATE AGND AGND sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmcopy3 copy FVF_GATE AGND AGND sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmcopy4 copy FVF_GATE AGND AGND sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* copy cascode, matched to the sink cascode
xmcopy_cas1 IREF IB_FVF copy AGND sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcopy_cas2 IREF IB_FVF copy AGND sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcopy_cas3 IREF IB_FVF copy AGND sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcopy_cas4 IREF IB_FVF copy AGND sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire estimate
cwire_gate FVF_GATE AGND 30f
cwire_out FVF_OUT AGND 20f
cwire_bias IB_FVF AGND 30f
cwire_iref IREF AGND 50f
.ends
