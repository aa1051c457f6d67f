* tolmir model bench: the monitor's draw from VIN and the under-shunt knee against the shunt current
.include header.spice
.include cells.spice

vin vin 0 {supply}
vmon vin vin_mon 0
vout vout 0 1.2
vpg pgnd 0 0
vh h 0 0.9
vfb fb 0 0.6
vg g 0 {g_array}
ibcmp ibsup ibcmp {ib_cmp}
vibsup ibsup 0 {supply}

* the comparison node fed as in regulation, H set by the sweep
isns vin isns 100u
iref iref 0 100u
xshunt vin vout isns iref 0 h ibcmp tolmir_shunt
xm4 vout h pgnd msns tolmir_m4
* the sense finger's current, through its own zero source
vsense msns_mon msns 0
xmon vin_mon vout msns_mon msns_mon imon mrg 0 ibcmp tolmir_mon
rimon imon 0 50k
xusp vin_mon mrg g fb 0 ibcmp tolmir_usp

.save i(vpg) i(vmon) i(vfb) i(vsense)

.control
set wr_singlescale
set wr_vecnames
dc vh 0.3 1.4 2m
let shunt = i(vpg) - i(vsense)
let supply = i(vmon)
let injected = abs(i(vfb))
wrdata monitor.txt shunt supply injected
.endc
.end
