* start-up of the PTAT core and the regulator from a VIN ramp of tramp
.param lev=55 slp=15 neg=1 ramp=1 tdel=1u trep=1
.include benches/fixture.spice
iload vout 0 dc 0
vstop tstop 0 {tdel+tramp+150u}

.control
set num_threads=1
op
let stop = v(tstop)
set stop = "$&stop"
tran 100n $stop
let vrp = v(xdut.xldo.xcore.b) - v(xdut.xldo.xcore.e2)
let vpt = v(xdut.xldo.xslope.vptat)
wrdata $inputdir/startup.txt v(vin) vrp v(vout)
let lev = 55
let slp = 15
let neg = 1
let last = length(vrp) - 1
let vout = v(vout)[last]
let vrp = vrp[last]
let vpt = vpt[last]
let ru = -1/i(vru)[last]
print lev slp neg vout vrp vpt ru > $inputdir/state_end.txt
rusage all
.endc
.end
