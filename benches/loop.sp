* loop gain of the regulator at iload, built from its blocks with a probe in the feedback path,
* its closed-loop response, and the amplifier's boost loop
.param lev=8 slp=15 neg=0 ramp=0 tdel=1u tramp=1u trep=1
.include benches/loop_circuit.spice

.control
set num_threads=1

* Every operating point is the state 150 us after VIN steps up from zero, because
* Newton and gmin stepping can land on the core's zero-current state or a half-set
* latch. The core has settled by then at every corner (at most 46 us in the startup
* bench). The filter bypass may still conduct (it opens 144 to 238 us after the ramp
* over the corners), but the filter sits ahead of the slope converter, outside the loop.
* reset clears the setting, so it follows every reset.
foreach case 1 2
  if $case = 1
    set tag = pos
    set lv = 8
    set ng = 0
  end
  if $case = 2
    set tag = neg
    set lv = 55
    set ng = 1
  end
  alterparam lev = $lv
  alterparam neg = $ng
  reset
  optran 0 0 0 100n 150u 0
  op
  let lev = $lv
  let slp = 15
  let neg = $ng
  let vout = v(vout)
  let vrp = v(xcore.b) - v(xcore.e2)
  let vpt = v(xslope.vptat)
  let ru = -1/i(vru)
  print lev slp neg vout vrp vpt ru > $inputdir/state_{$tag}.txt
  set vout_before = "$&vout"

  * sign check: 10 mV more at VSET
  alter vsign dc = 10m
  op
  let sign_gain = (v(vout) - $vout_before)/10m
  print sign_gain > $inputdir/sign_{$tag}.txt
  alter vsign dc = 0

  * voltage injection, then current injection, from 1 mHz so that the sign at DC is read
  * below the boost loop's pole
  alter vprobe acmag = 1
  ac dec 20 1m 100meg
  wrdata $inputdir/loopv_{$tag}.txt v(fb) v(fbamp)
  alter vprobe acmag = 0
  alter iinj acmag = 1
  ac dec 20 1m 100meg
  wrdata $inputdir/loopi_{$tag}.txt i(vprobe)
  alter iinj acmag = 0

  * closed loop, VOUT over VSET
  alter vsign acmag = 1
  ac dec 20 10 100meg
  wrdata $inputdir/closed_{$tag}.txt v(vout) v(vset)
  alter vsign acmag = 0

  * the boost loop (GATE, sense copy, boost diode, tail and sinks) with the regulation loop closed
  alter v.xamp.vloop acmag = 1
  ac dec 20 10 100meg
  wrdata $inputdir/boostv_{$tag}.txt v(xamp.q) v(xamp.qg)
  alter v.xamp.vloop acmag = 0
  alter iboost acmag = 1
  ac dec 20 10 100meg
  wrdata $inputdir/boosti_{$tag}.txt i(v.xamp.vloop)
  alter iboost acmag = 0
end
rusage all
.endc
.end
