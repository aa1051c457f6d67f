* tolmir power-up bench: power-up from zero at the chain extremes, and a brown-out of the chain
.include ../cells/tolmir.spice

* chains, 10 kohm source resistance, 1 us edges
* hi: 120 mA, no load. lo: 80 mA, 60 mA load. bo: 100 mA, 30 mA load, chain out from 41 to 46 us
ichain_hi1 0 vin_hi1 pwl(0 0 1u 120m)
ichain_hi2 0 vin_hi2 pwl(0 0 1u 120m)
ichain_lo1 0 vin_lo1 pwl(0 0 1u 80m)
ichain_lo2 0 vin_lo2 pwl(0 0 1u 80m)
ichain_bo1 0 vin_bo1 pwl(0 0 1u 100m 40u 100m 41u 0 46u 0 47u 100m)
ichain_bo2 0 vin_bo2 pwl(0 0 1u 100m 40u 100m 41u 0 46u 0 47u 100m)
rsrc_hi1 vin_hi1 0 10k
rsrc_hi2 vin_hi2 0 10k
rsrc_lo1 vin_lo1 0 10k
rsrc_lo2 vin_lo2 0 10k
rsrc_bo1 vin_bo1 0 10k
rsrc_bo2 vin_bo2 0 10k

* references through 10 kohm, one pair a DUT
vref ref 0 {vref}
vofs ofs 0 {vofs}
rref_hi1 ref vref_hi1 10k
rofs_hi1 ofs vofs_hi1 10k
rref_hi2 ref vref_hi2 10k
rofs_hi2 ofs vofs_hi2 10k
rref_lo1 ref vref_lo1 10k
rofs_lo1 ofs vofs_lo1 10k
rref_lo2 ref vref_lo2 10k
rofs_lo2 ofs vofs_lo2 10k
rref_bo1 ref vref_bo1 10k
rofs_bo1 ofs vofs_bo1 10k
rref_bo2 ref vref_bo2 10k
rofs_bo2 ofs vofs_bo2 10k

* 1.2 V with TAP open, 1.0 V with TAP tied to VOUT
xhi1 vin_hi1 vout_hi1 tap_hi1 vref_hi1 vofs_hi1 0 0 imon_hi1 tolmir
rimon_hi1 imon_hi1 0 50k
xhi2 vin_hi2 vout_hi2 vout_hi2 vref_hi2 vofs_hi2 0 0 imon_hi2 tolmir
rimon_hi2 imon_hi2 0 50k
xlo1 vin_lo1 vout_lo1 tap_lo1 vref_lo1 vofs_lo1 0 0 imon_lo1 tolmir
rimon_lo1 imon_lo1 0 50k
xlo2 vin_lo2 vout_lo2 vout_lo2 vref_lo2 vofs_lo2 0 0 imon_lo2 tolmir
rimon_lo2 imon_lo2 0 50k
xbo1 vin_bo1 vout_bo1 tap_bo1 vref_bo1 vofs_bo1 0 0 imon_bo1 tolmir
rimon_bo1 imon_bo1 0 50k
xbo2 vin_bo2 vout_bo2 vout_bo2 vref_bo2 vofs_bo2 0 0 imon_bo2 tolmir
rimon_bo2 imon_bo2 0 50k

* loads with 1 us edges, 1 uF with 100 mohm each
iload_hi1 vout_hi1 0 0
iload_hi2 vout_hi2 0 0
iload_lo1 vout_lo1 0 pwl(0 0 1u 60m)
iload_lo2 vout_lo2 0 pwl(0 0 1u 60m)
iload_bo1 vout_bo1 0 pwl(0 0 1u 30m)
iload_bo2 vout_bo2 0 pwl(0 0 1u 30m)
cout_hi1 vout_hi1 esr_hi1 1u
resr_hi1 esr_hi1 0 0.1
cout_hi2 vout_hi2 esr_hi2 1u
resr_hi2 esr_hi2 0 0.1
cout_lo1 vout_lo1 esr_lo1 1u
resr_lo1 esr_lo1 0 0.1
cout_lo2 vout_lo2 esr_lo2 1u
resr_lo2 esr_lo2 0 0.1
cout_bo1 vout_bo1 esr_bo1 1u
resr_bo1 esr_bo1 0 0.1
cout_bo2 vout_bo2 esr_bo2 1u
resr_bo2 esr_bo2 0 0.1

.save v(vin_hi1) v(vin_hi2) v(vin_lo1) v(vin_lo2) v(vin_bo1) v(vin_bo2)
+ v(vout_hi1) v(vout_hi2) v(vout_lo1) v(vout_lo2) v(vout_bo1) v(vout_bo2)

.control
* 20 ns at most, so that the VIN spike at the return of the chain is resolved
tran 20n 200u 0 20n

* each case: VIN peak, overshoot over the setting, output error over the last 5 us
let setting = vector(3)
let setting[1] = 1.2
let setting[2] = 1.0
foreach n 1 2
  let vset = setting[$n]
  foreach case hi lo bo
    meas tran vin_top max v(vin_$case$n) from=0 to=200u
    meas tran vout_top max v(vout_$case$n) from=0 to=200u
    meas tran vout_end avg v(vout_$case$n) from=195u to=200u
    meas tran vout_late_max max v(vout_$case$n) from=190u to=200u
    meas tran vout_late_min min v(vout_$case$n) from=190u to=200u
    let over = 100 * (vout_top - vset) / vset
    if over < 0
      let over = 0
    end
    let err = 1000 * (vout_end - vset)
    echo "vin_peak_v = $&vin_top"
    echo "vout_overshoot_pct = $&over"
    echo "vout_end_mv = $&err"
    let ripple = 1000 * (vout_late_max - vout_late_min)
    echo "vout_ripple_mv = $&ripple"

    * VOUT against its setting from 100 us to the end, the larger excursion with its sign
    meas tran vout_after_max max v(vout_$case$n) from=100u to=200u
    meas tran vout_after_min min v(vout_$case$n) from=100u to=200u
    let settle = 1000 * (vout_after_max - vset)
    if vset - vout_after_min > vout_after_max - vset
      let settle = 1000 * (vout_after_min - vset)
    end
    echo "vout_settle_mv = $&settle"
  end
end

* waveforms of every case, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata powerup_wave.txt v(vin_hi1) v(vout_hi1) v(vin_hi2) v(vout_hi2) v(vin_lo1) v(vout_lo1) v(vin_lo2) v(vout_lo2) v(vin_bo1) v(vout_bo1) v(vin_bo2) v(vout_bo2)
.endc
.end
