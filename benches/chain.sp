* tolmir chain bench: power-up from zero, 100/80/120/80 mA plateaus, 30 mA load
.include ../cells/tolmir.spice

* chain: 10 kohm source resistance, 1 us edges
ichain1 0 vin1 pwl(0 0 1u 100m 60u 100m 61u 80m 110u 80m 111u 120m 160u 120m 161u 80m)
rsrc1 vin1 0 10k
ichain2 0 vin2 pwl(0 0 1u 100m 60u 100m 61u 80m 110u 80m 111u 120m 160u 120m 161u 80m)
rsrc2 vin2 0 10k

* references through 10 kohm
vref ref 0 {vref}
vofs ofs 0 {vofs}
rref1 ref vref1 10k
rofs1 ofs vofs1 10k
rref2 ref vref2 10k
rofs2 ofs vofs2 10k

* 1.2 V with TAP open, 1.0 V with TAP tied to VOUT
xdut1 vin1 vout1 tap1 vref1 vofs1 0 0 imon_1 tolmir
rimon_1 imon_1 0 50k
xdut2 vin2 vout2 vout2 vref2 vofs2 0 0 imon_2 tolmir
rimon_2 imon_2 0 50k

* 30 mA loads with 1 us edges, 1 uF with 100 mohm
iload1 vout1 0 pwl(0 0 1u 30m)
iload2 vout2 0 pwl(0 0 1u 30m)
cout1 vout1 esr1 1u
resr1 esr1 0 0.1
cout2 vout2 esr2 1u
resr2 esr2 0 0.1

.save v(vin1) v(vin2) v(vout1) v(vout2) v(xdut1.xopen.g) v(xdut2.xopen.g)
+ v(xdut1.xopen.xcore.s) v(xdut2.xopen.xcore.s) v(xdut1.xopen.xr3.x) v(xdut2.xopen.xr3.x)
+ v(vofs1) v(vofs2)

.control
tran 50n 200u 0 50n

* figures a DUT, plateaus over their last 5 us
let setting = vector(3)
let setting[1] = 1.2
let setting[2] = 1.0
foreach n 1 2
  let vset = setting[$n]

* power-up
  meas tran vin_top max v(vin$n) from=0 to=200u
  meas tran vout_top max v(vout$n) from=0 to=60u
  let over = 100 * (vout_top - vset) / vset
  if over < 0
    let over = 0
  end
  echo "vin_peak_v = $&vin_top"
  echo "vout_overshoot_pct = $&over"

* plateaus: 100, 80, 120, 80 mA
  compose starts values 55e-6 105e-6 155e-6 195e-6
  compose chain values 0.1 0.08 0.12 0.08
  let k = 0
  repeat 4
    let t0 = starts[k]
    let t1 = t0 + 5e-6
    meas tran vo avg v(vout$n) from=$&t0 to=$&t1
    meas tran vi avg v(vin$n) from=$&t0 to=$&t1
    meas tran vg avg v(xdut{$n}.xopen.g) from=$&t0 to=$&t1
    meas tran vs avg v(xdut{$n}.xopen.xcore.s) from=$&t0 to=$&t1
    meas tran vx avg v(xdut{$n}.xopen.xr3.x) from=$&t0 to=$&t1
    meas tran vf avg v(vofs$n) from=$&t0 to=$&t1
    let err = 1000 * (vo - vset)
    let law = 1000 * (vi - 1.25 - 4 * (chain[k] - vi / 10e3))
    let residual = 1000 * (vs - vo)
    let offset = 1000 * (vx - vf)
    echo "vout_err_mv = $&err"
    echo "vin_v = $&vi"
    echo "law_err_mv = $&law"
    echo "g_v = $&vg"
    echo "eq_residual_mv = $&residual"
    echo "x_ofs_mv = $&offset"
    let k = k + 1
  end

* through the 80/120 mA steps
  meas tran vin_low min v(vin$n) from=60u to=200u
  meas tran vin_high max v(vin$n) from=60u to=200u
  echo "vin_v = $&vin_low"
  echo "vin_v = $&vin_high"
end
.endc
.end
