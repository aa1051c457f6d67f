* tolmir_r3_array: R3 as drawn against four kit units of the schematic's size
.include ../cells/tolmir_r3_array.spice

* R3 from VIN to X with X held at VOFS, the pair biased as in the macro
vin vin 0 1.65
vx x 0 {vofs}
vofs vofs 0 {vofs}
itail tail 0 10u
vload_x load_x 0 1.0
vload_ofs load_ofs 0 1.0
xdut vin x vofs tail load_x load_ofs 0 tolmir_r3_array

* the same four units written here
vkit kit 0 {vofs}
xkit1 vin kit 0 sky130_fd_pr__res_high_po_0p35 l=15.13
xkit2 vin kit 0 sky130_fd_pr__res_high_po_0p35 l=15.13
xkit3 vin kit 0 sky130_fd_pr__res_high_po_0p35 l=15.13
xkit4 vin kit 0 sky130_fd_pr__res_high_po_0p35 l=15.13

.control
op
let r3 = (v(vin) - v(x)) / i(vx)
let kit = (v(vin) - v(kit)) / i(vkit)
let ratio = r3 / kit
echo "r3_ohm = $&r3"
echo "kit_ohm = $&kit"
echo "r3_ratio = $&ratio"
.endc
.end
