* loop gain of the regulator and of the amplifier's boost loop at iload, falling slope at 1.30 V only
.param lev=55 slp=15 neg=1 ramp=0 tdel=1u tramp=1u trep=1
.include benches/loop_circuit.spice

.control
set num_threads=1

* the state 150 us after VIN steps up from zero, as in the loop bench
optran 0 0 0 100n 150u 0
op
let lev = 55
let slp = 15
let neg = 1
let vout = v(vout)
let vrp = v(xcore.b) - v(xcore.e2)
let vpt = v(xslope.vptat)
let ru = -1/i(vru)
print lev slp neg vout vrp vpt ru > $inputdir/state_neg.txt

* regulation loop at GATE, then the boost loop, each from a voltage and a current injection
alter vprobe acmag = 1
ac dec 20 10 100meg
wrdata $inputdir/loopv_neg.txt v(gamp) v(gate)
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 20 10 100meg
wrdata $inputdir/loopi_neg.txt i(vprobe)
alter iinj acmag = 0
alter v.xamp.vloop acmag = 1
ac dec 20 10 100meg
wrdata $inputdir/boostv_neg.txt v(xamp.q) v(xamp.qg)
alter v.xamp.vloop acmag = 0
alter iboost acmag = 1
ac dec 20 10 100meg
wrdata $inputdir/boosti_neg.txt i(v.xamp.vloop)
alter iboost acmag = 0
rusage all
.endc
.end
