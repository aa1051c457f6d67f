* tolmir outage bench: chain outages of 0.3 to 3 ms at 120 mA without load, both outputs
.include ../cells/tolmir.spice

* outage length and TAP strap, changed between runs
.param outage=1m
.param rtap=1e12

* chain: 10 kohm source resistance, 1 us edges, out from 101 us for the outage
ichain 0 vin pwl(0 0 1u 120m 100u 120m 101u 0 {101u+outage} 0 {102u+outage} 120m)
rsrc vin 0 10k

* references through 10 kohm
vref ref 0 {vref}
vofs ofs 0 {vofs}
rref ref vref_in 10k
rofs ofs vofs_in 10k

* TAP open (1.2 V, 1 Tohm) or tied to VOUT (1.0 V, 1 mohm)
xdut vin vout tap vref_in vofs_in 0 0 imon tolmir
rtap tap vout {rtap}
rimon imon 0 50k

* no load, 1 uF with 100 mohm
cout vout esr 1u
resr esr 0 0.1

.save v(vin) v(vout)

.control
* One macro a case, so that each run takes fine steps only around its own return. A 1 us
* maximum step is enough, because LTE control takes fine steps through the return's spike.
foreach strap 1e12 1e-3
  foreach length 3e-4 6e-4 1e-3 1.5e-3 3e-3
    alterparam outage = $length
    alterparam rtap = $strap
    reset
    let stop = 202e-6 + $length
    set stop = "$&stop"
    tran 100n $stop 0 1u

    * VIN peak after the return, VOUT against its setting 50 to 100 us after it
    let vset = 1.2
    if $strap < 1
      let vset = 1.0
    end
    let back = 101e-6 + $length
    meas tran vin_top max v(vin) from=$&back to=$stop
    let settled = back + 50e-6
    meas tran vout_max max v(vout) from=$&settled to=$stop
    meas tran vout_min min v(vout) from=$&settled to=$stop
    let err = 1000 * (vout_max - vset)
    if vset - vout_min > vout_max - vset
      let err = 1000 * (vout_min - vset)
    end
    echo "vin_peak_v = $&vin_top"
    echo "vout_err_mv = $&err"
  end
end
.endc
.end
