* tolmir load steps of 5 to 60 mA at 80, 100 and 120 mA, both outputs
.include ../cells/tolmir.spice

vref ref 0 {vref}
vofs ofs 0 {vofs}

* 80 mA, 1.2 V
rref_80_1v2 ref vref_80_1v2 10k
rofs_80_1v2 ofs vofs_80_1v2 10k
vsup_80_1v2 sup_80_1v2 0 1.65
lchain_80_1v2 sup_80_1v2 vin_80_1v2 1e9
rsrc_80_1v2 vin_80_1v2 0 10k
vin_80_1v2 vin_80_1v2 pin_80_1v2 0
vpg_80_1v2 pgnd_80_1v2 0 0
xdut_80_1v2 pin_80_1v2 vout_80_1v2 tap_80_1v2 vref_80_1v2 vofs_80_1v2 0 pgnd_80_1v2 imon_80_1v2 tolmir
rimon_80_1v2 imon_80_1v2 0 50k
cout_80_1v2 vout_80_1v2 esr_80_1v2 1u
resr_80_1v2 esr_80_1v2 0 0.1
iload_80_1v2 vout_80_1v2 0 pwl(0 5m 5u 5m 5.1u 60m 20u 60m 20.1u 5m)
.nodeset v(vin_80_1v2)=1.65 v(vout_80_1v2)=1.15 v(xdut_80_1v2.xopen.g)=0.35 v(xdut_80_1v2.xopen.h)=0.7

* 80 mA, 1.0 V
rref_80_1v0 ref vref_80_1v0 10k
rofs_80_1v0 ofs vofs_80_1v0 10k
vsup_80_1v0 sup_80_1v0 0 1.65
lchain_80_1v0 sup_80_1v0 vin_80_1v0 1e9
rsrc_80_1v0 vin_80_1v0 0 10k
vin_80_1v0 vin_80_1v0 pin_80_1v0 0
vpg_80_1v0 pgnd_80_1v0 0 0
xdut_80_1v0 pin_80_1v0 vout_80_1v0 tap_80_1v0 vref_80_1v0 vofs_80_1v0 0 pgnd_80_1v0 imon_80_1v0 tolmir
rimon_80_1v0 imon_80_1v0 0 50k
cout_80_1v0 vout_80_1v0 esr_80_1v0 1u
resr_80_1v0 esr_80_1v0 0 0.1
rtap_80_1v0 tap_80_1v0 vout_80_1v0 1e-3
iload_80_1v0 vout_80_1v0 0 pwl(0 5m 5u 5m 5.1u 60m 20u 60m 20.1u 5m)
.nodeset v(vin_80_1v0)=1.65 v(vout_80_1v0)=1.15 v(xdut_80_1v0.xopen.g)=0.35 v(xdut_80_1v0.xopen.h)=0.7

* 100 mA, 1.2 V
rref_100_1v2 ref vref_100_1v2 10k
rofs_100_1v2 ofs vofs_100_1v2 10k
vsup_100_1v2 sup_100_1v2 0 1.65
lchain_100_1v2 sup_100_1v2 vin_100_1v2 1e9
rsrc_100_1v2 vin_100_1v2 0 10k
vin_100_1v2 vin_100_1v2 pin_100_1v2 0
vpg_100_1v2 pgnd_100_1v2 0 0
xdut_100_1v2 pin_100_1v2 vout_100_1v2 tap_100_1v2 vref_100_1v2 vofs_100_1v2 0 pgnd_100_1v2 imon_100_1v2 tolmir
rimon_100_1v2 imon_100_1v2 0 50k
cout_100_1v2 vout_100_1v2 esr_100_1v2 1u
resr_100_1v2 esr_100_1v2 0 0.1
iload_100_1v2 vout_100_1v2 0 pwl(0 5m 5u 5m 5.1u 60m 20u 60m 20.1u 5m)
.nodeset v(vin_100_1v2)=1.65 v(vout_100_1v2)=1.15 v(xdut_100_1v2.xopen.g)=0.35 v(xdut_100_1v2.xopen.h)=0.7

* 100 mA, 1.0 V
rref_100_1v0 ref vref_100_1v0 10k
rofs_100_1v0 ofs vofs_100_1v0 10k
vsup_100_1v0 sup_100_1v0 0 1.65
lchain_100_1v0 sup_100_1v0 vin_100_1v0 1e9
rsrc_100_1v0 vin_100_1v0 0 10k
vin_100_1v0 vin_100_1v0 pin_100_1v0 0
vpg_100_1v0 pgnd_100_1v0 0 0
xdut_100_1v0 pin_100_1v0 vout_100_1v0 tap_100_1v0 vref_100_1v0 vofs_100_1v0 0 pgnd_100_1v0 imon_100_1v0 tolmir
rimon_100_1v0 imon_100_1v0 0 50k
cout_100_1v0 vout_100_1v0 esr_100_1v0 1u
resr_100_1v0 esr_100_1v0 0 0.1
rtap_100_1v0 tap_100_1v0 vout_100_1v0 1e-3
iload_100_1v0 vout_100_1v0 0 pwl(0 5m 5u 5m 5.1u 60m 20u 60m 20.1u 5m)
.nodeset v(vin_100_1v0)=1.65 v(vout_100_1v0)=1.15 v(xdut_100_1v0.xopen.g)=0.35 v(xdut_100_1v0.xopen.h)=0.7

* 120 mA, 1.2 V
rref_120_1v2 ref vref_120_1v2 10k
rofs_120_1v2 ofs vofs_120_1v2 10k
vsup_120_1v2 sup_120_1v2 0 1.65
lchain_120_1v2 sup_120_1v2 vin_120_1v2 1e9
rsrc_120_1v2 vin_120_1v2 0 10k
vin_120_1v2 vin_120_1v2 pin_120_1v2 0
vpg_120_1v2 pgnd_120_1v2 0 0
xdut_120_1v2 pin_120_1v2 vout_120_1v2 tap_120_1v2 vref_120_1v2 vofs_120_1v2 0 pgnd_120_1v2 imon_120_1v2 tolmir
rimon_120_1v2 imon_120_1v2 0 50k
cout_120_1v2 vout_120_1v2 esr_120_1v2 1u
resr_120_1v2 esr_120_1v2 0 0.1
iload_120_1v2 vout_120_1v2 0 pwl(0 5m 5u 5m 5.1u 60m 20u 60m 20.1u 5m)
.nodeset v(vin_120_1v2)=1.65 v(vout_120_1v2)=1.15 v(xdut_120_1v2.xopen.g)=0.35 v(xdut_120_1v2.xopen.h)=0.7

* 120 mA, 1.0 V
rref_120_1v0 ref vref_120_1v0 10k
rofs_120_1v0 ofs vofs_120_1v0 10k
vsup_120_1v0 sup_120_1v0 0 1.65
lchain_120_1v0 sup_120_1v0 vin_120_1v0 1e9
rsrc_120_1v0 vin_120_1v0 0 10k
vin_120_1v0 vin_120_1v0 pin_120_1v0 0
vpg_120_1v0 pgnd_120_1v0 0 0
xdut_120_1v0 pin_120_1v0 vout_120_1v0 tap_120_1v0 vref_120_1v0 vofs_120_1v0 0 pgnd_120_1v0 imon_120_1v0 tolmir
rimon_120_1v0 imon_120_1v0 0 50k
cout_120_1v0 vout_120_1v0 esr_120_1v0 1u
resr_120_1v0 esr_120_1v0 0 0.1
rtap_120_1v0 tap_120_1v0 vout_120_1v0 1e-3
iload_120_1v0 vout_120_1v0 0 pwl(0 5m 5u 5m 5.1u 60m 20u 60m 20.1u 5m)
.nodeset v(vin_120_1v0)=1.65 v(vout_120_1v0)=1.15 v(xdut_120_1v0.xopen.g)=0.35 v(xdut_120_1v0.xopen.h)=0.7
.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* chain trim of each macro: one step on the nominal 4 ohm, then secant steps
foreach chain 80 100 120
  foreach out 1v2 1v0
    set tag = _{$chain}_{$out}
    let value = $chain / 1000
    set target = $&value
    let value = 1.25 + 4 * $target
    set vchain = $&value
    alter vsup{$tag} dc = $vchain
    op
    let value = 0 - i(vsup{$tag})
    set ilast = $&value
    set vlast = $vchain
    let value = $vchain + 4 * ($target - $ilast)
    set vchain = $&value
    alter vsup{$tag} dc = $vchain
    op
    let value = 0 - i(vsup{$tag})
    set slope = 4
    let step = $vchain - $vlast
    if abs(step) > 1e-5
      let slope = step / ($&value - $ilast)
      set slope = $&slope
    end
    repeat 3
      let value = $vchain + $slope * ($target + i(vsup{$tag}))
      set vchain = $&value
      alter vsup{$tag} dc = $vchain
      op
    end

    * A miss over 0.2 % reads an undefined vector. ngspice reports that as an error,
    * which voids the run. The miss is taken by let, because an if condition keeps
    * the braces of {$tag}.
    let miss = $target + i(vsup{$tag})
    if abs(miss) > $chain * 2e-6
      let trim_missed = chain_current_not_reached
    end
  end
end

* only the nodes that the measures and step_wave.txt read
save v(vout_80_1v2) v(vin_80_1v2) v(vout_80_1v0) v(vin_80_1v0) v(vout_100_1v2) v(vin_100_1v2) v(vout_100_1v0) v(vin_100_1v0) v(vout_120_1v2) v(vin_120_1v2) v(vout_120_1v0) v(vin_120_1v0)
tran 10n 35u 0 10n
wrdata step_wave.txt v(vout_100_1v2) v(vin_100_1v2) v(vout_100_1v0) v(vin_100_1v0)

* peaks against the level before the step
* The meas lines are not indented, because signoff checks their windows only at the line start.
foreach chain 80 100 120
  foreach out 1v2 1v0
    set tag = _{$chain}_{$out}
meas tran before avg v(vout{$tag}) from=4u to=5u
meas tran up_low min v(vout{$tag}) from=5u to=20u
meas tran down_high max v(vout{$tag}) from=20u to=35u
meas tran vin_low min v(vin{$tag}) from=5u to=35u
meas tran vin_high max v(vin{$tag}) from=5u to=35u
    let droop = 1000 * (before - up_low)
    let rise = 1000 * (down_high - before)
    set figure = dv_peak_side_mv
    if $chain = 100
      set figure = dv_peak_mv
    end
    echo "$figure = $&droop"
    echo "$figure = $&rise"
    echo "vin_v = $&vin_low"
    echo "vin_v = $&vin_high"
  end
end
.endc
.end
