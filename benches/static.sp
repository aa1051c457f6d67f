* tolmir static output error, 80 to 120 mA, 0 to 60 mA load, both outputs
.include ../cells/tolmir.spice

* the macro with the under-shunt protection's output into FB through a probe
.subckt tolmir_probe VIN VOUT TAP VREF VOFS AGND PGND IMON
xopen VIN VOUT TAP VREF VOFS AGND PGND IMON FB FB IREF IREF EQ EQ FVF FVF
+ MSNS MSNS USP OVP OVP tolmir_open
vusp USP FB 0
.ends

vref ref 0 {vref}
vofs ofs 0 {vofs}

rref ref vref 10k
rofs ofs vofs 10k
vsup sup 0 1.65
lchain sup vin 1e9
rsrc vin 0 10k
vin vin pin 0
vpg pgnd 0 0
xdut pin vout tap vref vofs 0 pgnd imon tolmir_probe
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
set rin_i = ( )
set rin_v = ( )

foreach chain 80 100 120
  foreach load 0 30 60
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

      let err = 1000 * (v(vout) - $vset)
      let residual = 1000 * (v(xdut.xopen.xcore.s) - v(vout))
      echo "vout_err_mv = $&err"
      echo "eq_residual_mv = $&residual"
      echo "g_v = $&v(xdut.xopen.g)"

      * the protection's current into FB as its share of VOUT, through the divider's top
      let share = 1000 * i(v.xdut.vusp) * (v(vout) - v(xdut.fb)) / @r.xdut.xopen.xdiv.xrb2.x0.rbody[i]
      echo "usp_share_mv = $&share"

      * saturation margins, abs() because a PMOS may report VDS with either sign
      foreach device xr3.xarray.xmpair_x xr3.xarray.xmpair_ofs xea.xea_tail
        let margin = 1000 * (abs(@m.xdut.xopen.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
        echo "sat_margin_mv = $&margin"
      end
      foreach device xbias.xobuf1 xbias.xobuf2
        let margin = 1000 * (abs(@m.xdut.xopen.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
        echo "sat_margin_mv = $&margin"
      end

      if $load = 30 and $vset > 1.1
        if $chain = 100
          echo "vout_err_mid_mv = $&err"
        end
        let iin = i(vin)
        set rin_i = ( $rin_i $&iin )
        set rin_v = ( $rin_v $&v(vin) )
      end
    end
  end
end

* VIN against the current into VIN at 80, 100 and 120 mA, for the input resistance
setplot new
compose rin_i values $rin_i
compose rin_v values $rin_v
setscale rin_i
wrdata rin.txt rin_v
.endc
.end
