* load step 0.5 to 3 mA with 1 us edges, slope 15 at 1.30 V and at the top of the band
.param lev=8 slp=15 neg=0 ramp=0 tdel=1u tramp=1u trep=1
.include benches/fixture.spice
iload vout 0 dc 0.5m pwl(0 0.5m 10u 0.5m 11u 3m 25u 3m 26u 0.5m 40u 0.5m)

.control
set num_threads=1

* The transient starts from the state 150 us after VIN steps up from zero. Newton
* and gmin stepping can fail here and fall back to a transient of 100 steps, which
* left the chip half started in negtop at ff_hot (VOUT 1.78 V). The state is read
* from the transient's first point. reset clears the setting, so it follows every reset.
foreach case 1 2 3 4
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
  if $case = 3
    set tag = postop
    set lv = 14
    set ng = 0
  end
  if $case = 4
    set tag = negtop
    set lv = 61
    set ng = 1
  end
  alterparam lev = $lv
  alterparam neg = $ng
  reset
  optran 0 0 0 100n 150u 0
  tran 10n 40u
  wrdata $inputdir/step_{$tag}.txt v(vout)

  * the state of the transient itself, at its first point
  let lev = $lv
  let slp = 15
  let neg = $ng
  let vout = v(vout)[0]
  let vrp = v(xdut.xldo.xcore.b)[0] - v(xdut.xldo.xcore.e2)[0]
  let vpt = v(xdut.xldo.xslope.vptat)[0]
  let ru = -1/i(vru)[0]
  print lev slp neg vout vrp vpt ru > $inputdir/state_{$tag}.txt
end
rusage all
.endc
.end
