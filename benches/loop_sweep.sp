* loop gain of the regulator at 25 loads from 0 to 3 mA, falling slope at 1.30 V
.param lev=55 slp=15 neg=1 ramp=0 tdel=1u tramp=1u trep=1 iload=0
.include benches/loop_circuit.spice

.control
set num_threads=1

* optran stays set, so every op and every ac below repeats the 150 us power-up at
* its own load, three power-ups a load. Every state is checked in post.
optran 0 0 0 100n 150u 0
let index = 0
foreach load 0 125u 250u 375u 500u 625u 750u 875u 1m 1.125m 1.25m 1.375m 1.5m 1.625m 1.75m 1.875m 2m 2.125m 2.25m 2.375m 2.5m 2.625m 2.75m 2.875m 3m
  set tag = $&index
  alter iload dc = $load
  op
  let lev = 55
  let slp = 15
  let neg = 1
  let vout = v(vout)
  let vrp = v(xcore.b) - v(xcore.e2)
  let vpt = v(xslope.vptat)
  let ru = -1/i(vru)
  let load = @iload[dc]
  print lev slp neg vout vrp vpt ru load > $inputdir/state_{$tag}.txt

  * regulation loop in the feedback path from a voltage and a current injection, 10 points a
  * decade from 1 mHz, so that the sign at DC is read below the boost loop's pole
  alter vprobe acmag = 1
  ac dec 10 1m 100meg
  wrdata $inputdir/loopv_{$tag}.txt v(fb) v(fbamp)
  alter vprobe acmag = 0
  alter iinj acmag = 1
  ac dec 10 1m 100meg
  wrdata $inputdir/loopi_{$tag}.txt i(vprobe)
  alter iinj acmag = 0
  let index = index + 1
end
rusage all
.endc
.end
