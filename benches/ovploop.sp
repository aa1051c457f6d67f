* tolmir overvoltage clamp loop at 240 mA, Tian's method between the divider tap and the amplifier
.include ../cells/tolmir.spice

vref ref 0 {vref}
vofs ofs 0 {vofs}

* chain feed
rref ref vref 10k
rofs ofs vofs 10k
vsup sup 0 1.92
lchain sup vin 1e9
rsrc vin 0 10k
vin vin pin 0
vpg pgnd 0 0
xdut pin vout tap vref vofs 0 pgnd imon FB FB IREF IREF EQ EQ FVF FVF MSO MSO FB OVT OVI tolmir_open
rimon imon 0 50k
cout vout esr 1u
resr esr 0 0.1
rtap tap vout 1e12
iload vout 0 0

* Tian probe on the amplifier side of the break
vpovp OVI OVT dc 0 ac 0
ipovp 0 OVI dc 0 ac 0
.nodeset v(vin)=1.92 v(vout)=1.15 v(xdut.g)=0.5 v(xdut.h)=0.8

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
set points = ( )

foreach load 0 60
  foreach vset 1.2 1.0
    * quoted, as set would read a bare 1v2 as the number 1
    set out = "1v2"
    set rtap = 1e12
    if $vset < 1.1
      set out = "1v0"
      set rtap = 1e-3
    end
    set name = c240_{$load}_{$out}
    alter iload dc = {$load}m
    alter rtap = $rtap

    * chain trim by secant steps from two points on the clamp's steep slope
    set target = 0.24
    set vlast = 1.92
    alter vsup dc = $vlast
    op
    let value = 0 - i(vsup)
    set ilast = $&value
    set vchain = 1.94
    repeat 8
      alter vsup dc = $vchain
      op
      let value = 0 - i(vsup)
      let step = $vchain - $vlast
      let slope = 0.1
      if abs($&value - $ilast) > 1e-7
        let slope = step / ($&value - $ilast)
      end
      set vlast = $vchain
      set ilast = $&value
      let next = $vchain + slope * ($target - $&value)
      set vchain = $&next
    end
    alter vsup dc = $vchain
    op

    * A miss over 0.2 % reads an undefined vector. ngspice reports that as an error,
    * which voids the run.
    if abs($target + i(vsup)) > 240 * 2e-6
      let trim_missed = chain_current_not_reached
    end

    * settings and operating point for model/loops.py
    let chain_ma = 240
    let load_ma = $load
    let vout_set = $vset
    let held = 0
    wrdata op_{$name}.txt chain_ma load_ma vout_set held v(vin) v(vout) v(xdut.g) v(xdut.h) i(vsup)

    * Tian runs
    foreach kind v i
      alter {$kind}povp ac = 1
      ac dec 20 100 1g
      wrdata ovp_{$name}_{$kind}.txt i(vpovp) v(OVI)
      alter {$kind}povp ac = 0
    end
    set points = ( $points $name )
  end
end

* point list, once every point is done
echo $points > points.txt
.endc
.end
