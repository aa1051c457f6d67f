* tolmir deep overloads: 80 mA in, 30 mA load, 130 and 200 mA for 500 us, then 50 mA
.include ../cells/tolmir.spice

* loads as conductances with 1 us edges, each current at the setting
* a: overload to 130 mA, b: to 200 mA; 12 at 1.2 V, 10 at 1.0 V
vg_a12 g_a12 0 pwl(0 25m 100u 25m 101u 108.3m 600u 108.3m 601u 41.67m)
vg_b12 g_b12 0 pwl(0 25m 100u 25m 101u 166.7m 600u 166.7m 601u 41.67m)
vg_a10 g_a10 0 pwl(0 30m 100u 30m 101u 130m 600u 130m 601u 50m)
vg_b10 g_b10 0 pwl(0 30m 100u 30m 101u 200m 600u 200m 601u 50m)
bload_a12 vout_a12 0 i = v(vout_a12) * v(g_a12)
bload_b12 vout_b12 0 i = v(vout_b12) * v(g_b12)
bload_a10 vout_a10 0 i = v(vout_a10) * v(g_a10)
bload_b10 vout_b10 0 i = v(vout_b10) * v(g_b10)

* chains from zero with 1 us edges, 10 kohm source resistance
ichain_a12 0 vin_a12 pwl(0 0 1u 80m)
ichain_b12 0 vin_b12 pwl(0 0 1u 80m)
ichain_a10 0 vin_a10 pwl(0 0 1u 80m)
ichain_b10 0 vin_b10 pwl(0 0 1u 80m)
rsrc_a12 vin_a12 0 10k
rsrc_b12 vin_b12 0 10k
rsrc_a10 vin_a10 0 10k
rsrc_b10 vin_b10 0 10k

* references through 10 kohm, one pair a DUT
vref ref 0 {vref}
vofs ofs 0 {vofs}
rref_a12 ref vref_a12 10k
rofs_a12 ofs vofs_a12 10k
rref_b12 ref vref_b12 10k
rofs_b12 ofs vofs_b12 10k
rref_a10 ref vref_a10 10k
rofs_a10 ofs vofs_a10 10k
rref_b10 ref vref_b10 10k
rofs_b10 ofs vofs_b10 10k

xa12 vin_a12 vout_a12 tap_a12 vref_a12 vofs_a12 0 pgnd_a12 imon_a12 tolmir
vpg_a12 pgnd_a12 0 0
rimon_a12 imon_a12 0 50k
xb12 vin_b12 vout_b12 tap_b12 vref_b12 vofs_b12 0 pgnd_b12 imon_b12 tolmir
vpg_b12 pgnd_b12 0 0
rimon_b12 imon_b12 0 50k
xa10 vin_a10 vout_a10 vout_a10 vref_a10 vofs_a10 0 pgnd_a10 imon_a10 tolmir
vpg_a10 pgnd_a10 0 0
rimon_a10 imon_a10 0 50k
xb10 vin_b10 vout_b10 vout_b10 vref_b10 vofs_b10 0 pgnd_b10 imon_b10 tolmir
vpg_b10 pgnd_b10 0 0
rimon_b10 imon_b10 0 50k

* 1 uF with 100 mohm each
cout_a12 vout_a12 esr_a12 1u
resr_a12 esr_a12 0 0.1
cout_b12 vout_b12 esr_b12 1u
resr_b12 esr_b12 0 0.1
cout_a10 vout_a10 esr_a10 1u
resr_a10 esr_a10 0 0.1
cout_b10 vout_b10 esr_b10 1u
resr_b10 esr_b10 0 0.1

.save v(vin_a12) v(vin_b12) v(vin_a10) v(vin_b10) i(vpg_a12) i(vpg_b12) i(vpg_a10) i(vpg_b10)
+ v(vout_a12) v(vout_b12) v(vout_a10) v(vout_b10)

.control
set numdgt=15
tran 100n 1200u 0 1u

* each case 600 us after the overload: VOUT against its setting, VIN, the
* peak over the setting after the overload, and VOUT, VIN and the shunt late in the overload
set settings = ( 1.2 1.2 1.0 1.0 )
set index = 1
foreach case a12 b12 a10 b10
  set vset = $settings[$index]
  meas tran vout_late avg v(vout_$case) from=1180u to=1200u
  meas tran vin_late avg v(vin_$case) from=1180u to=1200u
  meas tran peak max v(vout_$case) from=601u to=1200u
  meas tran vout_over avg v(vout_$case) from=580u to=600u
  meas tran vin_over avg v(vin_$case) from=580u to=600u
  meas tran shunt_over avg i(vpg_$case) from=580u to=600u
  let err = 1000 * (vout_late - $vset)
  let over = 100 * (peak / $vset - 1)
  echo "vout_err_mv = $&err"
  echo "vin_v = $&vin_late"
  echo "overshoot_pct = $&over"
  let value = 1000 * shunt_over
  echo "over_vout_v = $&vout_over"
  echo "over_vin_v = $&vin_over"
  echo "over_shunt_ma = $&value"
  let index = $index + 1
  set index = $&index
end
.endc
.end
