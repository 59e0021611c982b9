* noise at VOUT from 10 Hz to 100 kHz, 3 mA, slope 15 in both polarities
.param lev=8 slp=15 neg=0 ramp=0 tdel=1u tramp=1u trep=1
.include benches/fixture.spice
iload vout 0 dc 3m

.control
set num_threads=1

* Every operating point is the state 300 us after VIN steps up from zero, because
* Newton and gmin stepping can land on the core's zero-current state. reset
* clears the setting, so it follows every reset.
optran 0 0 0 100n 300u 0

* positive slope, level nearest 1.30 V
op
let lev = 8
let slp = 15
let neg = 0
let vout = v(vout)
let vrp = v(xdut.xldo.xcore.b) - v(xdut.xldo.xcore.e2)
let vpt = v(xdut.xldo.xslope.vptat)
let ru = -1/i(vru)
print lev slp neg vout vrp vpt ru > $inputdir/state_pos.txt
noise v(vout) vvin dec 20 10 100k
wrdata $inputdir/noise_pos.txt noise1.onoise_spectrum

* negative slope
alterparam lev = 55
alterparam neg = 1
reset
optran 0 0 0 100n 300u 0
op
let lev = 55
let slp = 15
let neg = 1
let vout = v(vout)
let vrp = v(xdut.xldo.xcore.b) - v(xdut.xldo.xcore.e2)
let vpt = v(xdut.xldo.xslope.vptat)
let ru = -1/i(vru)
print lev slp neg vout vrp vpt ru > $inputdir/state_neg.txt
noise v(vout) vvin dec 20 10 100k
wrdata $inputdir/noise_neg.txt noise3.onoise_spectrum
rusage all
.endc
.end
