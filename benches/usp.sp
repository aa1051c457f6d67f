* tolmir under-shunt protection: overload, two macros sharing 200 mA, return to range
.include ../cells/tolmir.spice

* loads as conductances with 1 us edges
* s12 and s10: one macro at 80 mA, 50 mA at the setting from 60 us, overloaded to 100 mA from 150 to 650 us
* pa and pb: two 1.2 V macros fed 200 mA together, pa overloaded to 130 mA over the same time
* U slews at about 6 mV/us, so the overload needs some 250 us to settle.
vg12 g12 0 pwl(0 20m 60u 20m 61u 41.67m 150u 41.67m 151u 83.33m 650u 83.33m 651u 41.67m)
vg10 g10 0 pwl(0 25m 60u 25m 61u 50m 150u 50m 151u 100m 650u 100m 651u 50m)
vgpa gpa 0 pwl(0 20m 60u 20m 61u 41.67m 150u 41.67m 151u 108.3m 650u 108.3m 651u 41.67m)
bload12 vout12 0 i = v(vout12) * v(g12)
bload10 vout10 0 i = v(vout10) * v(g10)
bloadpa voutpa 0 i = v(voutpa) * v(gpa)
rloadpb voutpb 0 40

* chains from zero with 1 us edges, 10 kohm source resistance
ichain12 0 vin12 pwl(0 0 1u 80m)
ichain10 0 vin10 pwl(0 0 1u 80m)
ichainp 0 vinp pwl(0 0 1u 200m)
rsrc12 vin12 0 10k
rsrc10 vin10 0 10k
rsrcp vinp 0 10k
vpa vinp pina 0
vpb vinp pinb 0
vpg12 pgnd12 0 0
vpg10 pgnd10 0 0

* references through 10 kohm
vref ref 0 {vref}
vofs ofs 0 {vofs}
rref12 ref vref12 10k
rofs12 ofs vofs12 10k
rref10 ref vref10 10k
rofs10 ofs vofs10 10k
rrefpa ref vrefpa 10k
rofspa ofs vofspa 10k
rrefpb ref vrefpb 10k
rofspb ofs vofspb 10k

xdut12 vin12 vout12 tap12 vref12 vofs12 0 pgnd12 imon12 tolmir
rimon12 imon12 0 50k
xdut10 vin10 vout10 vout10 vref10 vofs10 0 pgnd10 imon10 tolmir
rimon10 imon10 0 50k
xdutpa pina voutpa tappa vrefpa vofspa 0 0 imonpa tolmir
rimonpa imonpa 0 50k
xdutpb pinb voutpb tappb vrefpb vofspb 0 0 imonpb tolmir
rimonpb imonpb 0 50k

* 1 uF with 100 mohm each
cout12 vout12 esr12 1u
resr12 esr12 0 0.1
cout10 vout10 esr10 1u
resr10 esr10 0 0.1
coutpa voutpa esrpa 1u
resrpa esrpa 0 0.1
coutpb voutpb esrpb 1u
resrpb esrpb 0 0.1

.control
set numdgt=15
tran 20n 950u 0 50n uic

* in range at 24 ohm, after power-up and the step from 48 ohm
meas tran vin_range avg v(vin12) from=110u to=150u
meas tran vin_range10 avg v(vin10) from=110u to=150u
foreach node vout12 vout10 voutpa voutpb
  meas tran top max v($node) from=110u to=150u
  meas tran bottom min v($node) from=110u to=150u
  let ripple = 1000 * (top - bottom)
  echo "ripple_mv = $&ripple"
end

* overload, late window
meas tran vin_over avg v(vin12) from=580u to=650u
meas tran vin_over10 avg v(vin10) from=580u to=650u
meas tran shunt12 avg i(vpg12) from=580u to=650u
meas tran shunt10 avg i(vpg10) from=580u to=650u
meas tran ina avg i(vpa) from=580u to=650u
meas tran inb avg i(vpb) from=580u to=650u
let dev = 1000 * (vin_over - vin_range)
echo "vin_dev_mv = $&dev"
let dev = 1000 * (vin_over10 - vin_range10)
echo "vin_dev_mv = $&dev"
meas tran vout_over avg v(vout12) from=580u to=650u
meas tran vout_over10 avg v(vout10) from=580u to=650u
echo "over_vout_v = $&vout_over"
echo "over_vout_v = $&vout_over10"
let value = 1000 * shunt12
echo "shunt_ma = $&value"
let value = 1000 * shunt10
echo "shunt_ma = $&value"
let value = 1000 * ina
echo "pair_ma = $&value"
let value = 1000 * inb
echo "pair_ma = $&value"
foreach node vout12 vout10 voutpa voutpb
  meas tran top max v($node) from=580u to=650u
  meas tran bottom min v($node) from=580u to=650u
  let ripple = 1000 * (top - bottom)
  echo "ripple_mv = $&ripple"
end

* back in range
set settings = ( 1.2 1.0 1.2 )
set index = 1
foreach net vout12 vout10 voutpa
  set vset = $settings[$index]
  meas tran peak max v($net) from=650u to=950u
  meas tran top max v($net) from=880u to=950u
  meas tran bottom min v($net) from=880u to=950u
  meas tran late avg v($net) from=880u to=950u
  let over = 100 * (peak / $vset - 1)
  let err = 1000 * (late - $vset)
  let ripple = 1000 * (top - bottom)
  echo "return_overshoot_pct = $&over"
  echo "return_err_mv = $&err"
  echo "ripple_mv = $&ripple"
  let index = $index + 1
  set index = $&index
end

* U and the shunt through the events, for a look at the waveforms
set wr_singlescale
set wr_vecnames
linearize v(vin12) v(vout12) i(vpg12) v(xdut12.xopen.xusp.u) v(vout10) v(voutpa) i(vpa) i(vpb)
wrdata usp.txt v(vin12) v(vout12) i(vpg12) v(xdut12.xopen.xusp.u) v(vout10) v(voutpa) i(vpa) i(vpb)
.endc
.end
