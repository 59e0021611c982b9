* VOUT over a slow load ramp from 0 to 3 mA, slope 15, falling polarity at 1.30 V
.param lev=55 slp=15 neg=1 ramp=0 tdel=1u tramp=1u trep=1
.include benches/fixture.spice

* 0.1 uA a microsecond. At no load VOUT lags a ramp in proportion to its slope, which
* dipped VOUT where the ramp starts by 12.5 mV at 10 uA a microsecond (tt). The hold
* ahead of it lets the PTAT filter's bypass open (up to 238 us after VIN at ss_cold).
vramp vout vload dc 0
iload vload 0 dc 0 pwl(0 0 400u 0 30.4m 3m 30.42m 3m)

.control
set num_threads=1

* from the state 150 us after VIN steps up, as in the loop bench
optran 0 0 0 100n 150u 0
tran 5u 30.42m
wrdata $inputdir/ramp.txt i(vramp) v(vout)

* the state of the transient itself, at its first point
let lev = 55
let slp = 15
let neg = 1
let vout = v(vout)[0]
let vrp = v(xdut.xldo.xcore.b)[0] - v(xdut.xldo.xcore.e2)[0]
let vpt = v(xdut.xldo.xslope.vptat)[0]
let ru = -1/i(vru)[0]
print lev slp neg vout vrp vpt ru > $inputdir/state_ramp.txt
rusage all
.endc
.end
