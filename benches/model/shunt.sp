* tolmir model bench: A3's comparison error against the shunt current, and the shunt's turn-on through A3 and the clamp
.include header.spice
.include cells.spice

vin vin 0 {vdd}
vmeas vin vin_block 0
vout vout 0 1.2
vpg pgnd 0 0
ibcmp ibsup ibcmp {ib_cmp}
vibsup ibsup 0 {vdd}

* sense current in, Iref out, as M3's drain and the copy cascode give them
isns vin_block isns dc 100u pwl(0 200u 1u 200u 1.001u 0)
iref iref 0 100u

* the clamp shares IB_CMP and H; FB at VREF keeps it off
vref vref 0 0.6
vfb fb 0 dc 0.6 pwl(0 0.6 1u 0.6)
vg g 0 0.4
xdut vin_block vout isns iref 0 h ibcmp tolmir_shunt
xm4 vout h pgnd vout tolmir_m4
xclamp vin_block 0 pgnd vref fb g h ibcmp tolmir_clamp

.csparam clamp_drive = {clamp_drive}

.control
set wr_singlescale
set wr_vecnames
foreach vset 1.2 1.0
  alter vout dc = $vset

  * shunt current against the sense current, Iref at 100 uA
  dc isns 96u 104u 0.01u
  let shunt = i(vpg)
  let supply = i(vmeas)
  wrdata shunt_{$vset}.txt shunt supply

  * turn-on through A3: the sense current falls from twice Iref to zero
  tran 2n 6u 0 2n
  meas tran most max i(vpg) from=1u to=6u
  foreach level 0.01 0.03 0.06 0.09 0.12
    let late = 1000
    if most > $level
      meas tran reach when i(vpg)=$level rise=1
      let late = 1e6 * (reach - 1u)
    end
    echo "shunt_on_us = $&late"
  end
end

* turn-on through the clamp, against A3 holding H down as in power-up
* A level that the shunt never reaches in the run reads 1000 us. Under mismatch the clamp
* at twice its onset does not always overcome A3, and power-up then waits for A1.
alter vout dc = 1.2
alter @isns[pwl] = [ 0 200u 1 200u ]
alter @vfb[pwl] = [ 0 0.6 1u 0.6 1.001u $&clamp_drive ]
tran 2n 6u 0 2n
meas tran most max i(vpg) from=1u to=6u
foreach level 0.01 0.03 0.06 0.09 0.12
  let late = 1000
  if most > $level
    meas tran reach when i(vpg)=$level rise=1
    let late = 1e6 * (reach - 1u)
  end
  echo "clamp_on_us = $&late"
end
.endc
.end
