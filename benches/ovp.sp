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

xovp vin 0 vref tap tap ibcmp cg tolmir_ovp
xovp_clamp vin cg 0 tolmir_ovp_clamp

.control
dc vin 1.8 2.0 0.5m
let iovp = -i(vin)
meas dc i190 find iovp at=1.9
let i190_ua = 1e6 * i190
echo "iq_190_ua = $&i190_ua"

* A clamp already on at 1.8 V has no crossing to find. Those measures may fail, their
* figures are then left out, and their rows fail as not measured.
let von = 0
let vonset = 0
let vfull = 0
meas dc von when iovp=10u rise=1
meas dc vonset when iovp=1m rise=1
meas dc vfull when iovp=70m rise=1
if von > 0
  echo "v_10ua_v = $&von"
end
if vonset > 0
  let onset_tap_mv = 1000 * (vonset * 241 / 769 - 0.6)
  echo "v_1ma_v = $&vonset"
  echo "onset_tap_mv = $&onset_tap_mv"
end
if vfull > 0
  echo "v_70ma_v = $&vfull"
end
.endc
.end
