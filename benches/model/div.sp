* tolmir model bench: divider ratio and resistance, both settings
.include header.spice
.include cells.spice

vout vout 0 1.2
rtap tap vout 1e12
xdut vout tap fb 0 tolmir_div

.control
foreach setting 1e12 1e-3
  alter rtap = $setting
  op
  let beta = v(fb) / v(vout)
  let upper = (v(vout) - v(fb)) / (0 - i(vout))
  let lower = v(fb) / (0 - i(vout))
  echo "beta = $&beta"
  echo "r_upper_ohm = $&upper"
  echo "r_lower_ohm = $&lower"
end
.endc
.end
