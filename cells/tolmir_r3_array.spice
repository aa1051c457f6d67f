* tolmir_r3_array: R3 and the FVF's input pair, drawn
.subckt tolmir_r3_array VIN X VOFS TAIL LOAD_X LOAD_OFS AGND

* R3, four 16 kohm units in parallel
* A dummy unit at each end has both heads on AGND, so LVS drops it.
xr3a VIN X AGND sky130_fd_pr__res_high_po_0p35 l=15.13
xr3b VIN X AGND sky130_fd_pr__res_high_po_0p35 l=15.13
xr3c VIN X AGND sky130_fd_pr__res_high_po_0p35 l=15.13
xr3d VIN X AGND sky130_fd_pr__res_high_po_0p35 l=15.13

* input pair
* gm/ID 15.5 at 5 uA a side (tt), long L and 48 um2 for offset. At 80 mA
* VDS is 0.44 V at tt, 0.24 V at ss_cold and 0.16 V at fast NMOS, slow PMOS
* and -40 C, against a VDSAT of 0.1 V. A wider pair raises the FVF loop's
* crossover: at W 24 its margin fell to 40 deg at ff_hot.
* Two fingers each, drawn VOFS, X, X, VOFS on one diffusion.
xmpair_x LOAD_X X TAIL AGND sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpair_ofs LOAD_OFS VOFS TAIL AGND sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* end fingers of the pair's diffusion, held off
* They share the VOFS side's outer drains, so their drains and sources are
* LOAD_OFS and their gates AGND. On LOAD_X they took 1.3 deg from the FVF
* loop at tt.
xmpair_end1 LOAD_OFS AGND LOAD_OFS AGND sky130_fd_pr__nfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpair_end2 LOAD_OFS AGND LOAD_OFS AGND sky130_fd_pr__nfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
