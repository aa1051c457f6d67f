* tolmir overvoltage clamp alone: current in regulation and onset, VIN swept
.include ../cells/tolmir.spice

vin vin 0 1.9

* VREF through 10 kohm, as A1 and the power-up clamp see it
vref ref 0 {vref}
rref ref vref 10k

* comparison bias diode, as in tolmir_shunt, fed 10 uA from its own supply
vbsup bsup 0 1.9
ib bsup ibcmp 10u
xcmp_ref ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xovp vin 0 0 vref tap tap ibcmp tolmir_ovp

.control
dc vin 1.8 2.0 0.5m
let iovp = -i(vin)
meas dc i190 find iovp at=1.9
meas dc von when iovp=10u rise=1
meas dc vonset when iovp=1m rise=1
meas dc vfull when iovp=70m rise=1
let i190_ua = 1e6 * i190
let onset_tap_mv = 1000 * (vonset * 5 / 16 - 0.6)
echo "iq_190_ua = $&i190_ua"
echo "v_10ua_v = $&von"
echo "v_1ma_v = $&vonset"
echo "v_70ma_v = $&vfull"
echo "onset_tap_mv = $&onset_tap_mv"
.endc
.end
