* tolmir two macros on a 200 mA chain, one disconnected and reconnected, resistive loads
.include ../cells/tolmir.spice

vref ref 0 {vref}
vofs ofs 0 {vofs}

* chain: power-up to 200 mA with a 1 us edge, 10 kohm source resistance
ichain 0 vin pwl(0 0 1u 200m)
rsrc vin 0 10k

* 1.2 V with 40 ohm (30 mA)
va vin pina 0
rrefa ref vrefa 10k
rofsa ofs vofsa 10k
xduta pina vouta tapa vrefa vofsa 0 0 imon_duta tolmir
rimon_duta imon_duta 0 50k
rloada vouta 0 40
couta vouta esra 1u
resra esra 0 0.1

* 1.0 V with 33 ohm (30 mA), behind the bench's switch
vb vin sw 0
rrefb ref vrefb 10k
rofsb ofs vofsb 10k
xdutb pinb voutb voutb vrefb vofsb 0 0 imon_dutb tolmir
rimon_dutb imon_dutb 0 50k
rloadb voutb 0 33.3
coutb voutb esrb 1u
resrb esrb 0 0.1

* switch, open from 60 to 100 us
* Its resistance is 10 ohm x u / (1 - u) as its control u moves from 0 to 1 in 1 us, so the
* macro's current falls and returns at about an even rate over each edge. A geometric sweep
* of the resistance would move the current within 0.2 us of the edge.
vctl ctl 0 pwl(0 0 60u 0 61u 1 100u 1 101u 0)
bsw sw pinb i = v(sw, pinb) * (1 - v(ctl)) / (0.01 + 10 * v(ctl)) + 1e-9 * v(sw, pinb)

.save v(vin) v(pinb) v(vouta) v(voutb) i(va) i(vb)

.control
tran 20n 180u 0 20n

* before the opening, the two share
meas tran ia_before avg i(va) from=50u to=60u
meas tran ib_before avg i(vb) from=50u to=60u
let before_a = 100 * (ia_before - 0.1) / 0.1
let before_b = 100 * (ib_before - 0.1) / 0.1
echo "share_before_pct = $&before_a"
echo "share_before_pct = $&before_b"

* open: the other macro's VIN
meas tran vin_top max v(vin) from=60u to=100u
meas tran vin_open avg v(vin) from=90u to=100u
echo "vin_peak_v = $&vin_top"
echo "vin_open_v = $&vin_open"

* closed again: share 70 to 80 us later
meas tran ia_after avg i(va) from=170u to=180u
meas tran ib_after avg i(vb) from=170u to=180u
let after_a = 100 * (ia_after - 0.1) / 0.1
let after_b = 100 * (ib_after - 0.1) / 0.1
echo "share_after_pct = $&after_a"
echo "share_after_pct = $&after_b"
meas tran vin_after max v(vin) from=100u to=180u
echo "vin_peak_v = $&vin_after"

* the remaining macro's VOUT against its setting through the opening and the reconnection,
* the larger excursion with its sign
meas tran vout_top max v(vouta) from=60u to=180u
meas tran vout_bottom min v(vouta) from=60u to=180u
let dev = 1000 * (vout_top - 1.2)
if 1.2 - vout_bottom > vout_top - 1.2
  let dev = 1000 * (vout_bottom - 1.2)
end
echo "vout_dev_mv = $&dev"
.endc
.end
