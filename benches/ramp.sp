* tolmir ramp bench: 0 to 200 mA over 200 us into a 1.2 V and a 1.0 V macro on one chain
.include ../cells/tolmir.spice

* chain: 1 mA/us, held at 200 mA for the last 20 us, 10 kohm source resistance
ichain 0 vin pwl(0 0 200u 200m 220u 200m)
rsrc vin 0 10k

* references through 10 kohm to each macro
vref ref 0 {vref}
vofs ofs 0 {vofs}
rrefa ref vrefa 10k
rofsa ofs vofsa 10k
rrefb ref vrefb 10k
rofsb ofs vofsb 10k

* A: 1.2 V with TAP open, 24 ohm (50 mA)
va vin pina 0
xduta pina vouta tapa vrefa vofsa 0 0 imon_a tolmir
rimon_a imon_a 0 50k
rloada vouta 0 24
couta vouta esra 1u
resra esra 0 0.1

* B: 1.0 V with TAP tied to VOUT, 100 ohm (10 mA)
vb vin pinb 0
xdutb pinb voutb voutb vrefb vofsb 0 0 imon_b tolmir
rimon_b imon_b 0 50k
rloadb voutb 0 100
coutb voutb esrb 1u
resrb esrb 0 0.1

.save v(vin) v(vouta) v(voutb) i(va) i(vb)

.control
* 10 ns at most, because runs at 20 ns and 5 ns gave the same figures to four digits
tran 10n 220u 0 10n

set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata ramp.txt i(va) i(vb) v(vin) v(vouta) v(voutb)

* end of the hold, for the log
meas tran ia_end avg i(va) from=215u to=220u
meas tran ib_end avg i(vb) from=215u to=220u
meas tran vin_end avg v(vin) from=215u to=220u
let ia = 1000 * ia_end
let ib = 1000 * ib_end
echo "hold_inst_ma = $&ia"
echo "hold_inst_ma = $&ib"
echo "hold_vin_v = $&vin_end"
.endc
.end
