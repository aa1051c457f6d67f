* tolmir_ovp_clamp: overvoltage clamp device and its replica, drawn
.subckt tolmir_ovp_clamp VIN CG PGND

* replica and clamp, 1:952 drawn
* CG is a diode node, so the clamp's gate adds no slow pole and CG
* is at PGND whenever the output stage is off. 400 um take 104 mA at
* VGS 1.28 V (tt) and 114 mA at 1.37 V (ss_cold).
* The 0.42 um replica falls in another of the kit's width bins than the
* 10 um fingers, with a higher threshold, so the models give 1175 (tt) to
* 1383 (ss_cold) at 100 mA of clamp current and up to 21150 at 10 uA.
xrep CG CG PGND PGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp VIN CG PGND PGND sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 m=40 mult=40
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
