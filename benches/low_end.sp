* VOUT at level 0 and slope 15 rising, no load, for the mismatch spread of the low end
.param lev=0 slp=15 neg=0 ramp=0 tdel=1u tramp=1u trep=1
.include benches/fixture.spice

.control
set num_threads=1

* the state 150 us after VIN steps up, as in the loop bench, since a plain
* operating point can land on a wrong state of the PTAT filter
optran 0 0 0 100n 150u 0
op
let lev = 0
let slp = 15
let neg = 0
let vout = v(vout)
let fb = v(xdut.xldo.fb)
let vset = v(xdut.xldo.vset)
let vrp = v(xdut.xldo.xcore.b) - v(xdut.xldo.xcore.e2)
let vpt = v(xdut.xldo.xslope.vptat)
let ru = -1/i(vru)
print lev slp neg vout fb vset vrp vpt ru > $inputdir/state_low.txt
rusage all
.endc
.end
