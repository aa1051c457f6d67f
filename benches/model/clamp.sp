* tolmir model bench: power-up clamp current into H against FB
.include header.spice
.include cells.spice

vin vin 0 {vdd}
vref vref 0 0.6
vfb fb 0 0.6
vg g 0 0.4
vh h 0 0.5
vpg pgnd 0 0
ibcmp ibsup ibcmp {ib_cmp}
vibsup ibsup 0 {vdd}
xcmp_ref ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut vin 0 pgnd vref fb g h ibcmp tolmir_clamp

.control
dc vfb 0.6 0.68 0.1m
let into_h = i(vh)
meas dc onset when into_h=40u
let over = 1000 * (onset - 0.6)
echo "clamp_40ua_mv = $&over"
.endc
.end
