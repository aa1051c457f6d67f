* tolmir model bench: pass array current against VSG and VSD, gate held at AGND as in power-up
.include header.spice
.include cells.spice

vin vin 0 1.2
vout vout 0 0
vsns isns 0 0
reqgate eq 0 1g
xdut vin 0 vout isns 0 0 eq eq tolmir_core

.control
set wr_singlescale
set wr_vecnames
dc vout 0 1.5 0.02 vin 0.9 1.5 0.05
let vsg = v(vin)
let vsd = v(vin) - v(vout)
let current = i(vout)
wrdata pass.txt vsg vsd current
.endc
.end
