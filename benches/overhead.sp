* tolmir bias, amplifier, sense and R3 current at 100 mA
.include ../cells/tolmir.spice

vref ref 0 {vref}
vofs ofs 0 {vofs}

rref ref vref 10k
rofs ofs vofs 10k
vsup sup 0 1.65
lchain sup vin 1e9
rsrc vin 0 10k
vin vin pin 0
vpg pgnd 0 0
xdut pin vout tap vref vofs 0 pgnd imon tolmir
rimon imon 0 50k
cout vout esr 1u
resr esr 0 0.1
iload vout 0 30m
.nodeset v(vin)=1.65 v(vout)=1.15 v(xdut.xopen.g)=0.35 v(xdut.xopen.h)=0.7

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* chain trim to 100 mA: one step on the nominal 4 ohm, then secant steps
set target = 0.1
set vchain = 1.65
alter vsup dc = $vchain
op
let value = 0 - i(vsup)
set ilast = $&value
set vlast = $vchain
let value = $vchain + 4 * ($target - $ilast)
set vchain = $&value
alter vsup dc = $vchain
op
let value = 0 - i(vsup)
set slope = 4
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
if abs($target + i(vsup)) > 2e-4
  let trim_missed = chain_current_not_reached
end

tran 10n 10u 0 20n
meas tran iin avg i(vin) from=5u to=10u
meas tran ishunt avg i(vpg) from=5u to=10u
let iq = 1e6 * (iin - 30m - ishunt)
echo "iq_ua = $&iq"
.endc
.end
