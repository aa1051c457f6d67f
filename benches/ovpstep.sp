* tolmir chain steps from 100 to 240 mA and back, the overvoltage clamp taking the surplus
.include ../cells/tolmir.spice

* chain: power-up to 100 mA, 240 mA from 60 to 110 us, 1 us edges, 10 kohm source resistance
ichain1 0 vin1 pwl(0 0 1u 100m 60u 100m 61u 240m 110u 240m 111u 100m)
ichain2 0 vin2 pwl(0 0 1u 100m 60u 100m 61u 240m 110u 240m 111u 100m)
ichain3 0 vin3 pwl(0 0 1u 100m 60u 100m 61u 240m 110u 240m 111u 100m)
rsrc1 vin1 0 10k
rsrc2 vin2 0 10k
rsrc3 vin3 0 10k

* references through 10 kohm
vref ref 0 {vref}
vofs ofs 0 {vofs}
rref1 ref vref1 10k
rofs1 ofs vofs1 10k
rref2 ref vref2 10k
rofs2 ofs vofs2 10k
rref3 ref vref3 10k
rofs3 ofs vofs3 10k

* 1.2 V without load, 1.0 V with 30 mA, 1.2 V with 60 mA
xdut1 vin1 vout1 tap1 vref1 vofs1 0 0 imon_dut1 tolmir
rimon_dut1 imon_dut1 0 50k
xdut2 vin2 vout2 vout2 vref2 vofs2 0 0 imon_dut2 tolmir
rimon_dut2 imon_dut2 0 50k
xdut3 vin3 vout3 tap3 vref3 vofs3 0 0 imon_dut3 tolmir
rimon_dut3 imon_dut3 0 50k
iload1 vout1 0 0
iload2 vout2 0 pwl(0 0 1u 30m)
iload3 vout3 0 pwl(0 0 1u 60m)
cout1 vout1 esr1 1u
resr1 esr1 0 0.1
cout2 vout2 esr2 1u
resr2 esr2 0 0.1
cout3 vout3 esr3 1u
resr3 esr3 0 0.1

.save v(vin1) v(vin2) v(vin3) v(vout1) v(vout2) v(vout3)
+ v(xdut1.xopen.ovp_cg) v(xdut2.xopen.ovp_cg) v(xdut3.xopen.ovp_cg)

.control
tran 20n 160u 0 20n

compose setting values 1.2 1.0 1.2
let k = 0
foreach n 1 2 3
  let vset = setting[k]

* up: the peak through the edge and the level at 240 mA
  meas tran vin_top max v(vin$n) from=60u to=110u
  meas tran vin_held avg v(vin$n) from=105u to=110u
  meas tran vout_held avg v(vout$n) from=105u to=110u
  echo "vin_peak_v = $&vin_top"
  echo "vin_240_v = $&vin_held"
  let err = 1000 * (vout_held - vset)
  echo "vout_err_240_mv = $&err"

* back to 100 mA: VOUT's dip below its level before the step, and VIN after it
  meas tran vout_low min v(vout$n) from=110u to=160u
  let dip = 1000 * (vout_held - vout_low)
  echo "vout_dip_mv = $&dip"
  meas tran vin_back avg v(vin$n) from=150u to=160u
  echo "vin_100_v = $&vin_back"

* VOUT against its setting through the step up and back, the larger excursion with its sign
  meas tran vout_top max v(vout$n) from=60u to=160u
  meas tran vout_bottom min v(vout$n) from=60u to=160u
  let dev = 1000 * (vout_top - vset)
  if vset - vout_bottom > vout_top - vset
    let dev = 1000 * (vout_bottom - vset)
  end
  echo "vout_dev_mv = $&dev"
  let k = k + 1
end
.endc
.end
