* tolmir_m4: shunt device M4 and the monitor's sense finger, drawn
.subckt tolmir_m4 VOUT H PGND MSNS

* shunt device
* 2000 um, gm/ID 9 at 70 mA, so that 120 mA needs under 1.1 V of gate at
* ss_cold
xshunt VOUT H PGND PGND sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 m=100 mult=100
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* monitor sense finger, one more finger of the shunt, N_s = 100
* One finger gives the 20 um the monitor needs for matching and keeps the
* sense current that bypasses the law at 1.2 mA at 120 mA (4.8 mV on VIN).
* It sits at the centre of the row inside dummies, because an edge finger
* loses its ratio to STI stress, as the RD53B monitor did
* ("Characterization and verification of the Shunt-LDO regulator and its
* protection circuits for serial powering of the ATLAS and CMS pixel
* detectors", section 4).
xsense MSNS H PGND PGND sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* dummy on the sense drain
* The dummy beside the sense drain shares its MSNS strip, so it is an off
* device from MSNS to PGND. The other dummies have every terminal on PGND
* and are left out here, as LVS drops them.
xdummy MSNS PGND PGND PGND sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
