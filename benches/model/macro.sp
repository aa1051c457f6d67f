* tolmir model bench: whole macro from 80 to 240 mA, 1.2 V with 30 mA load
.include header.spice
.include cells.spice
.include ../../cells/tolmir.spice

* chain: VIN held by a source through an inductor, which feeds a constant current for AC
vsup sup 0 1.65
lchain sup vin 1e9
rsrc vin 0 10k
vin vin pin 0
vpg pgnd 0 0
vref ref 0 dc {vref} ac 0
vofs ofs 0 {vofs}
rref ref vref 10k
rofs ofs vofs 10k
xdut pin vout tap vref vofs 0 pgnd imon tolmir
rimon imon 0 50k
rtap tap vout 1e12
iload vout 0 30m
cout vout esr 1u
resr esr 0 0.1
.nodeset v(vin)=1.65 v(vout)=1.2 v(xdut.xopen.g)=0.35 v(xdut.xopen.h)=0.7

.control
foreach chain 0.08 0.1 0.12 0.16 0.2 0.24

  * VIN by bisection until the pin current meets the chain current. The pin current
  * rises with VIN, on the law and on the overvoltage clamp alike, where the clamp
  * leaves the input a fraction of an ohm and secant steps overshoot.
  set low = 1.4
  set high = 2.1
  repeat 28
    let value = ($low + $high) / 2
    set supply = $&value
    alter vsup dc = $supply
    op
    if i(vin) > $chain
      set high = $supply
    else
      set low = $supply
    end
  end

  * a trim that misses by more than 0.2 % reads an undefined vector, which voids the run
  if abs(i(vin) - $chain) > 2e-3 * $chain
    let trim_missed = chain_current_not_reached
  end

  let err = 1000 * (v(vout) - 1.2)
  let overhead = 1e6 * (i(vin) - 30m - i(vpg))
  echo "macro_vin_v = $&v(vin)"
  echo "macro_vout_err_mv = $&err"
  let shunt = 1000 * i(vpg)
  echo "macro_shunt_ma = $&shunt"
  echo "macro_overhead_ua = $&overhead"
  echo "macro_g_v = $&v(xdut.xopen.g)"

  * output noise at 100 mA
  if $chain = 0.1
    alter vref ac = 1
    noise v(vout) vref dec 10 1k 100k
    setplot previous
    let vn = 1e9 * onoise_spectrum[10]
    if abs(frequency[10] - 10e3) > 1
      let grid_missed = noise_grid_not_at_10k
    end
    echo "macro_vn_nv = $&vn"
    alter vref ac = 0
  end
end
.endc
.end
