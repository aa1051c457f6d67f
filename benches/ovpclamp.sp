* tolmir overvoltage clamp device over its replica, both with gate and drain on CG
.include ../cells/tolmir_ovp_clamp.spice

* The clamp's drain is on CG through the ammeter, so both devices have the
* same gate and drain voltage and the ratio is not the clamp's output
* resistance at VIN.
iin 0 cg 1m
vclamp cg vin 0

xdut vin cg 0 tolmir_ovp_clamp

.control
foreach point 10ua 1ma 100ma
  set total = 10u
  if $point = 1ma
    set total = 1m
  end
  if $point = 100ma
    set total = 100m
  end
  alter iin dc = $total
  op
  let ratio = i(vclamp) / ($total - i(vclamp))
  let clamp_ma = 1000 * i(vclamp)
  echo "clamp_ratio_$point = $&ratio"
  echo "clamp_ma = $&clamp_ma"
  echo "cg_v = $&v(cg)"
end
.endc
.end
