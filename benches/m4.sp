* tolmir_m4 sense ratio, array current over sense current, 10 to 220 mA of shunt, drains held at 1.2 V
.include ../cells/tolmir_m4.spice

* gate through 10 kohm, drains on their own sources
vh hsrc 0 0.8
rh hsrc h 10k
vout vout 0 1.2
vmsns msns 0 1.2
vpg pgnd 0 0
xdut vout h pgnd msns tolmir_m4

.control
foreach shunt 10 30 70 120 170 220
  let value = $shunt / 1000
  set target = $&value

  * H by secant steps until I(PGND) meets the target
  set gate = 0.8
  alter vh dc = $gate
  op
  let miss = i(vpg) - $target
  set miss_before = $&miss
  set gate_before = $gate
  set gate = 0.9
  repeat 8
    alter vh dc = $gate
    op
    let miss_now = i(vpg) - $target
    let step = $gate - $gate_before
    let slope = 0.1
    if abs(step) > 1e-7
      let slope = (miss_now - $miss_before) / step
    end
    if slope < 1e-3
      let slope = 0.1
    end
    set gate_before = $gate
    set miss_before = $&miss_now
    let value = $gate - miss_now / slope
    if value > 1.8
      let value = 1.8
    end
    set gate = $&value
  end
  alter vh dc = $gate
  op

  * a trim that misses by more than 0.5 % reads an undefined vector, which voids the run
  if abs(i(vpg) - $target) > $target * 5e-3
    let trim_missed = shunt_current_not_reached
  end

  let ratio = i(vout) / i(vmsns)
  let err = 100 * (ratio / 100 - 1)
  let shunt_ma = 1000 * i(vpg)
  echo "shunt_ma = $&shunt_ma"
  echo "h_v = $&v(h)"
  echo "ratio_err_pct = $&err"
end
.endc
.end
