* tolmir model bench: R3, the FVF's offset and the Iref copy against VIN
.include header.spice
.include cells.spice
.include ../../cells/tolmir.spice

vin vin 0 1.65
vmeas vin vin_r3 0
vofs ofs 0 {vofs}
rofs ofs vofs 10k
ibfvf ibsup ibfvf {ib_fvf}
vibsup ibsup 0 {vdd}

* Iref into the comparison node's voltage
viref iref cmp 0
vcmp cmp 0 0.65

xdut vin_r3 vofs iref 0 ibfvf fvf fvf tolmir_r3

.control
foreach supply 1.45 1.55 1.65 1.75 1.85
  alter vin dc = $supply
  op
  let sink = @m.xdut.xmsink1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmsink2.msky130_fd_pr__nfet_01v8[id]
  let sink = sink + @m.xdut.xmsink3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmsink4.msky130_fd_pr__nfet_01v8[id]
  let r3 = (v(vin) - v(xdut.x)) / sink
  let offset = 1000 * (v(xdut.x) - v(vofs))
  let copy = -i(viref) / sink
  let fvf = 1e6 * (i(vmeas) - sink)
  echo "r3_vin_v = $&v(vin)"
  echo "r3_ohm = $&r3"
  echo "vos_fvf_mv = $&offset"
  echo "copy_gain = $&copy"
  echo "fvf_ua = $&fvf"
end
.endc
.end
