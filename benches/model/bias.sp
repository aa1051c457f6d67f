* tolmir model bench: bias outputs and own current
.include header.spice
.include cells.spice

* VIN at the law's value for 100 mA, ramped so the reference starts as in the macro
vsup sup 0 pwl(0 0 1u {vdd})
vmeas sup vin 0

* each output into a diode as in its block
xbias vin 0 0 g h ea buf eq cmp fvf tolmir_bias
vea ea ea_d 0
vbuf buf buf_d 0
veq eq eq_d 0
vcmp cmp cmp_d 0
vfvf fvf fvf_d 0
xea_d ea_d ea_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_d buf_d buf_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeq_d eq_d eq_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_d cmp_d cmp_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_d fvf_d fvf_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cg g 0 300p
ch h 0 30p

.control
tran 20n 30u 0 20n
foreach port ea buf eq cmp fvf
  meas tran current avg i(v$port) from=25u to=30u
  let value = 1e6 * current
  echo "ib_{$port}_ua = $&value"
end
meas tran supply avg i(vmeas) from=25u to=30u
let own = 1e6 * supply
echo "bias_supply_ua = $&own"
.endc
.end
