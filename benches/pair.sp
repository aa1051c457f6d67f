* tolmir two 1.2 V macros on one chain with opposite load steps
.include ../cells/tolmir.spice

vref ref 0 {vref}
vofs ofs 0 {vofs}

vsup sup 0 1.65
lchain sup vin 1e9
rsrc vin 0 10k

* macro a
va vin pina 0
rrefa ref vrefa 10k
rofsa ofs vofsa 10k
xduta pina vouta tapa vrefa vofsa 0 0 imon_a tolmir
rimon_a imon_a 0 50k
iloada vouta 0 pwl(0 30m 5u 30m 5.1u 60m)
couta vouta esra 1u
resra esra 0 0.1

* macro b
vb vin pinb 0
rrefb ref vrefb 10k
rofsb ofs vofsb 10k
xdutb pinb voutb tapb vrefb vofsb 0 0 imon_b tolmir
rimon_b imon_b 0 50k
iloadb voutb 0 pwl(0 30m 5u 30m 5.1u 5m)
coutb voutb esrb 1u
resrb esrb 0 0.1
.nodeset v(vin)=1.65 v(vouta)=1.2 v(voutb)=1.2 v(xduta.xopen.g)=0.35 v(xdutb.xopen.g)=0.35

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* chain trim to 200 mA: one step on the nominal 2 ohm of two macros, then secant steps
set target = 0.2
set vchain = 1.65
alter vsup dc = $vchain
op
let value = 0 - i(vsup)
set ilast = $&value
set vlast = $vchain
let value = $vchain + 2 * ($target - $ilast)
set vchain = $&value
alter vsup dc = $vchain
op
let value = 0 - i(vsup)
set slope = 2
let step = $vchain - $vlast
if abs(step) > 1e-5
  let slope = step / ($&value - $ilast)
  set slope = $&slope
end
repeat 3
  let value = $vchain + $slope * ($target + i(vsup))
  set vchain = $&value
  alter vsup dc = $vchain
  op
end

* A miss over 0.2 % reads an undefined vector. ngspice reports that as an error,
* which voids the run.
if abs($target + i(vsup)) > 4e-4
  let trim_missed = chain_current_not_reached
end

tran 10n 30u 0 10n

* macro a
meas tran settled avg v(vouta) from=25u to=30u
meas tran top max v(vouta) from=20u to=30u
meas tran bottom min v(vouta) from=20u to=30u
meas tran share avg i(va) from=25u to=30u
let err = 1000 * (settled - 1.2)
let ripple = 1000 * (top - bottom)
let share_ma = 1000 * share
echo "vout_err_mv = $&err"
echo "ripple_mv = $&ripple"
echo "inst_ma = $&share_ma"

* macro b
meas tran settled avg v(voutb) from=25u to=30u
meas tran top max v(voutb) from=20u to=30u
meas tran bottom min v(voutb) from=20u to=30u
meas tran share avg i(vb) from=25u to=30u
let err = 1000 * (settled - 1.2)
let ripple = 1000 * (top - bottom)
let share_ma = 1000 * share
echo "vout_err_mv = $&err"
echo "ripple_mv = $&ripple"
echo "inst_ma = $&share_ma"
.endc
.end
