* tolmir model bench: the overvoltage clamp's current against VIN
.include header.spice
.include cells.spice

vin vin 0 1.9
vref ref 0 {vref}
rref ref vref 10k

* comparison bias diode, as in tolmir_shunt
ibcmp ibsup ibcmp {ib_cmp}
vibsup ibsup 0 2.0
xcmp_ref ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vin 0 vref tap tap ibcmp cg tolmir_ovp
xdut_clamp vin cg 0 tolmir_ovp_clamp

.control
set wr_singlescale
set wr_vecnames
dc vin 1.8 2.05 1m
let current = -i(vin)
wrdata ovp.txt current
.endc
.end
