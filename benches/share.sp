* tolmir sharing of 200 mA between a 1.2 V and a 1.0 V macro
.include ../cells/tolmir.spice

vref ref 0 {vref}
vofs ofs 0 {vofs}

vsup sup 0 1.65
lchain sup vin 1e9
rsrc vin 0 10k

* 1.2 V, 50 mA
va vin pina 0
rrefa ref vrefa 10k
rofsa ofs vofsa 10k
xduta pina vouta tapa vrefa vofsa 0 0 imon_a tolmir
rimon_a imon_a 0 50k
iloada vouta 0 50m
couta vouta esra 1u
resra esra 0 0.1

* 1.0 V, 10 mA
vb vin pinb 0
rrefb ref vrefb 10k
rofsb ofs vofsb 10k
xdutb pinb voutb voutb vrefb vofsb 0 0 imon_b tolmir
rimon_b imon_b 0 50k
iloadb voutb 0 10m
coutb voutb esrb 1u
resrb esrb 0 0.1
.nodeset v(vin)=1.65 v(vouta)=1.2 v(voutb)=1.0 v(xduta.xopen.g)=0.35 v(xdutb.xopen.g)=0.35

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

let ia = 1000 * i(va)
let ib = 1000 * i(vb)
echo "inst_ma = $&ia"
echo "inst_ma = $&ib"
wrdata share.txt i(va) i(vb)
echo "vin_v = $&v(vin)"
let erra = 1000 * (v(vouta) - 1.2)
let errb = 1000 * (v(voutb) - 1.0)
echo "vout_err_mv = $&erra"
echo "vout_err_mv = $&errb"
.endc
.end
