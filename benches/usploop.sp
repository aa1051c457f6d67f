* tolmir under-shunt loop, Tian's method at the injector's output, 80 mA into 9 and 12 ohm
.include ../cells/tolmir.spice

vref ref 0 {vref}
vofs ofs 0 {vofs}

* chain, with a load that would take 100 to 130 mA at the setting
rref ref vref 10k
rofs ofs vofs 10k
vsup sup 0 1.65
lchain sup vin 1e9
rsrc vin 0 10k
vin vin pin 0
vpg pgnd 0 0
xdut pin vout tap vref vofs 0 pgnd imon FBD FBA IRS IRC EQO EQG FVO FVG MSO MSO USPO OVT OVT tolmir_open
rimon imon 0 50k
cout vout esr 1u
resr esr 0 0.1
rtap tap vout 1e12
rload vout 0 12

* Tian probes, each on the amplifier or gate side of its break
vpfb FBA FBD dc 0
vpiref IRC IRS dc 0 ac 0
ipiref 0 IRC dc 0 ac 0
vpeq EQG EQO dc 0 ac 0
ipeq 0 EQG dc 0 ac 0
vpfvf FVG FVO dc 0 ac 0
ipfvf 0 FVG dc 0 ac 0
vpusp FBD USPO dc 0 ac 0
ipusp 0 FBD dc 0 ac 0
.nodeset v(vin)=1.5 v(vout)=1.0 v(xdut.g)=0.35 v(xdut.h)=0.7

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
set points = ( )

foreach rl 9 12
  foreach vset 1.2 1.0
    * quoted, as set would read a bare 1v2 as the number 1
    set out = "1v2"
    set rtap = 1e12
    if $vset < 1.1
      set out = "1v0"
      set rtap = 1e-3
    end
    set chain = 80
    set name = c{$chain}_{$rl}_{$out}
    alter rload = $rl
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

    * settings and operating point for model/loops.py, with the load in ohm
    let chain_ma = $chain
    let load_ma = $rl
    let vout_set = $vset
    let held = 0
    let shunt_ma = 1000 * i(vpg)
    echo "shunt_ma = $&shunt_ma"

    * one figure a sample for the knee's spread, the 1.2 V macro into 12 ohm
    if $rl = 12
      if $vset > 1.1
        echo "knee_ma = $&shunt_ma"
      end
    end
    wrdata op_{$name}.txt chain_ma load_ma vout_set held v(vin) v(vout) v(xdut.g) v(xdut.h) i(vsup) shunt_ma

    * Tian runs
    foreach kind v i
      alter {$kind}pusp ac = 1
      ac dec 40 10 100meg
      wrdata usp_{$name}_{$kind}.txt i(vpusp) v(FBD)
      alter {$kind}pusp ac = 0
    end
    set points = ( $points $name )
  end
end

* point list, once every point is done
echo $points > points.txt
.endc
.end
