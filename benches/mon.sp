* tolmir shunt-current monitor, I(PGND) / I(IMON) from 10 to 120 mA of shunt, both outputs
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
rtap tap vout 1e12
iload vout 0 0
.nodeset v(vin)=1.65 v(vout)=1.15 v(xdut.xopen.g)=0.35 v(xdut.xopen.h)=0.7

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* chain and load pairs: about 10, 30, 80, 100, 60 and 120 mA of shunt
foreach chain 80 100 120
  set loads = ( 0 )
  if $chain = 80
    set loads = ( 69 50 0 )
  end
  if $chain = 120
    set loads = ( 60 0 )
  end
  foreach load $loads
  foreach vset 1.2 1.0
    set rtap = 1e12
    if $vset < 1.1
      set rtap = 1e-3
    end
    alter iload dc = {$load}m
    alter rtap = $rtap

    * chain trim: one step on the nominal 4 ohm, then secant steps
    let value = $chain / 1000
    set target = $&value
    let value = 1.25 + 4 * $target
    set vchain = $&value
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
    if abs($target + i(vsup)) > $chain * 2e-6
      let trim_missed = chain_current_not_reached
    end

    * The shunt must conduct, or the ratio means nothing. VOUT is not checked: at 10 mA
    * of shunt the under-shunt protection can already act (its knee is 6 to 8 mA, more
    * in a mismatch sample) and lower VOUT while the shunt keeps its current.
    if i(vpg) < 5m
      let shunt_off = shunt_not_conducting
    end

    let shunt_ma = 1000 * i(vpg)
    let ratio = i(vpg) / (v(imon) / 50k)
    let err = 100 * (ratio / 10000 - 1)
    let hold = 1000 * (v(xdut.msns) - v(vout))
    echo "shunt_ma = $&shunt_ma"
    echo "ratio_err_pct = $&err"
    echo "hold_mv = $&hold"
    if $chain = 80
      if $load = 69
        if $vset > 1.1
          echo "ratio_low = $&ratio"
        end
      end
    end
  end
  end
end
.endc
.end
