* tolmir model bench: A1's gate voltage against FB, and its noise
.include header.spice
.include cells.spice

vin vin 0 {supply}
vmeas vin vin_block 0
vref vref 0 0.6
vfb fb 0 dc 0.6 ac 1 pwl(0 0.555 3u 0.645)
ibea ibsup ibea {ib_ea}
ibbuf ibsup ibbuf {ib_buf}
vibsup ibsup 0 {vdd}
cg g 0 0.35n

.csparam g_target = {g_target}
xdut vin_block 0 vref fb g ibea ibbuf tolmir_ea

.control
set wr_singlescale
set wr_vecnames

* transfer around VREF
dc vfb 0.585 0.615 0.05m
let gate = v(g)
let supply = i(vmeas)
wrdata ea.txt gate supply

* input-referred noise where G sits at its operating point
meas dc fb_target when v(g)=g_target
alter vfb dc = $&fb_target
noise v(g) vfb dec 10 1k 100k
setplot previous
let density = inoise_spectrum
if abs(frequency[10] - 10e3) > 1
  let grid_missed = noise_grid_not_at_10k
end
let vn = 1e9 * density[10]
echo "vn_a1_nv = $&vn"

* end of power-up: FB rises through VREF at 0.03 V/us from G at AGND
alter @vfb[pwl] = [ 0 0.555 3u 0.645 ]
tran 5n 12u 0 5n
meas tran crossing when v(fb)=0.6 rise=1
meas tran lifted when v(g)=g_target rise=1
let delay = 1e6 * (lifted - crossing)
echo "a1_delay_us = $&delay"
.endc
.end
