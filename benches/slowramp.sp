* tolmir slow chain ramps into a resistive load: the chain held at 0 for 10 us, then 0 to 100 mA in 1 and 3 ms
.include ../cells/tolmir.spice

* chains, 10 kohm source resistance
* r1: 1 ms ramp, r3: 3 ms ramp; 12 at 1.2 V, 10 at 1.0 V
ichain_r1_12 0 vin_r1_12 pwl(0 0 10u 0 1010u 100m)
ichain_r1_10 0 vin_r1_10 pwl(0 0 10u 0 1010u 100m)
ichain_r3_12 0 vin_r3_12 pwl(0 0 10u 0 3010u 100m)
ichain_r3_10 0 vin_r3_10 pwl(0 0 10u 0 3010u 100m)
rsrc_r1_12 vin_r1_12 0 10k
rsrc_r1_10 vin_r1_10 0 10k
rsrc_r3_12 vin_r3_12 0 10k
rsrc_r3_10 vin_r3_10 0 10k

* references through 10 kohm, one pair a DUT
vref ref 0 {vref}
vofs ofs 0 {vofs}
rref_r1_12 ref vref_r1_12 10k
rofs_r1_12 ofs vofs_r1_12 10k
rref_r1_10 ref vref_r1_10 10k
rofs_r1_10 ofs vofs_r1_10 10k
rref_r3_12 ref vref_r3_12 10k
rofs_r3_12 ofs vofs_r3_12 10k
rref_r3_10 ref vref_r3_10 10k
rofs_r3_10 ofs vofs_r3_10 10k

xr1_12 vin_r1_12 vout_r1_12 tap_r1_12 vref_r1_12 vofs_r1_12 0 0 imon_r1_12 tolmir
rimon_r1_12 imon_r1_12 0 50k
xr1_10 vin_r1_10 vout_r1_10 vout_r1_10 vref_r1_10 vofs_r1_10 0 0 imon_r1_10 tolmir
rimon_r1_10 imon_r1_10 0 50k
xr3_12 vin_r3_12 vout_r3_12 tap_r3_12 vref_r3_12 vofs_r3_12 0 0 imon_r3_12 tolmir
rimon_r3_12 imon_r3_12 0 50k
xr3_10 vin_r3_10 vout_r3_10 vout_r3_10 vref_r3_10 vofs_r3_10 0 0 imon_r3_10 tolmir
rimon_r3_10 imon_r3_10 0 50k

* 30 mA at the setting, 1 uF with 100 mohm each
rload_r1_12 vout_r1_12 0 40
rload_r1_10 vout_r1_10 0 33.33
rload_r3_12 vout_r3_12 0 40
rload_r3_10 vout_r3_10 0 33.33
cout_r1_12 vout_r1_12 esr_r1_12 1u
resr_r1_12 esr_r1_12 0 0.1
cout_r1_10 vout_r1_10 esr_r1_10 1u
resr_r1_10 esr_r1_10 0 0.1
cout_r3_12 vout_r3_12 esr_r3_12 1u
resr_r3_12 esr_r3_12 0 0.1
cout_r3_10 vout_r3_10 esr_r3_10 1u
resr_r3_10 esr_r3_10 0 0.1

.save v(vin_r1_12) v(vin_r1_10) v(vin_r3_12) v(vin_r3_10)
+ v(vout_r1_12) v(vout_r1_10) v(vout_r3_12) v(vout_r3_10)

.control
set numdgt=15
tran 100n 3310u 0 1u

* each case about 300 us after its ramp ends: VOUT against its setting, VIN,
* and the peak over the setting from the ramp's end on
set settings = ( 1.2 1.0 1.2 1.0 )
set ends = ( 1010u 1010u 3010u 3010u )
set index = 1
foreach case r1_12 r1_10 r3_12 r3_10
  set vset = $settings[$index]
  set tend = $ends[$index]
  let value = $tend + 280e-6
  set tfrom = $&value
  let value = $tend + 300e-6
  set tto = $&value
  meas tran vout_late avg v(vout_$case) from=$tfrom to=$tto
  meas tran vin_late avg v(vin_$case) from=$tfrom to=$tto
  meas tran peak max v(vout_$case) from=$tend to=$tto
  let err = 1000 * (vout_late - $vset)
  let over = 100 * (peak / $vset - 1)
  echo "vout_err_mv = $&err"
  echo "vin_v = $&vin_late"
  echo "overshoot_pct = $&over"
  let index = $index + 1
  set index = $&index
end
.endc
.end
