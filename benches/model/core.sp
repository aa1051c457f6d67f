* tolmir model bench: copy ratio of the drawn core, gate voltage and A2 current
.include header.spice
.include cells.spice

* chain feed into VIN, gate from a source through 10 kohm
ichain 0 vin 100m
rchain vin 0 10k
vmeas vin vin_core 0
vg gsrc 0 0.4
rg gsrc g 10k
vout vout 0 1.2
ibeq ibsup ibeq {ib_eq}
vibsup ibsup 0 {vdd}

* comparison node as in tolmir_shunt: diode with its 40 uA standing current, Iref taking the sense current
vsns isns cmp 0
xcmp cmp cmp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
istand vin cmp 40u
iref cmp 0 100u

xdut vin_core g vout isns 0 ibeq eq eq tolmir_core

.csparam law_ofs = {vofs}
.csparam law_r3 = {r3_ohm}

.control
foreach vset 1.2 1.0
  alter vout dc = $vset
  foreach iin 0.08 0.1 0.12
    alter ichain dc = $iin
    let value = $iin / 1000
    alter iref dc = $&value

    * G by secant steps until VIN meets the law for this corner's R3
    let value = law_ofs + law_r3 * $iin / 1000
    set target = $&value
    let value = $target - 1.25
    set gate = $&value
    alter vg dc = $gate
    op
    let value = v(vin) - $target
    set miss = $&value
    set gate_before = $gate
    let value = $gate - $miss
    set gate = $&value
    repeat 4
      alter vg dc = $gate
      op
      let miss_now = v(vin) - $target
      let step = $gate - $gate_before
      let slope = 1
      if abs(step) > 1e-7
        let slope = (miss_now - $miss) / step
      end
      if slope < 0.2
        let slope = 1
      end
      set gate_before = $gate
      set miss = $&miss_now
      let value = $gate - miss_now / slope
      set gate = $&value
    end

    * a trim that misses by more than 2 mV reads an undefined vector, which voids the run
    if abs(v(vin) - $target) > 2e-3
      let trim_missed = gate_trim_not_reached
    end

    let ratio = i(vout) / i(vsns)
    let a2 = 1e6 * (i(vmeas) - i(vout) - i(vsns))
    echo "k_core = $&ratio"
    echo "g_v = $&v(g)"
    echo "vin_v = $&v(vin)"
    echo "a2_ua = $&a2"
  end
end
.endc
.end
