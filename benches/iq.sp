* quiescent current from VIN, no load, replica off, slope 15 in both polarities
.param lev=14 slp=15 neg=0 ramp=1 tdel=1u tramp=1u trep=1
.include benches/fixture.spice

.control
set num_threads=1
foreach case 1 2
  if $case = 1
    set tag = postop
    set lv = 14
    set ng = 0
  end
  if $case = 2
    set tag = negtop
    set lv = 61
    set ng = 1
  end
  alterparam lev = $lv
  alterparam neg = $ng
  reset

  * from a cold start, since an operating point can land on the core's zero-current state;
  * the filter bypass has opened by 240 us at every corner
  tran 100n 300u
  let lev = $lv
  let slp = 15
  let neg = $ng
  let last = length(v(vout)) - 1
  let vout = v(vout)[last]
  let vrp = v(xdut.xldo.xcore.b)[last] - v(xdut.xldo.xcore.e2)[last]
  let vpt = v(xdut.xldo.xslope.vptat)[last]
  let ru = -1/i(vru)[last]
  print lev slp neg vout vrp vpt ru > $inputdir/state_{$tag}.txt
  wrdata $inputdir/iq_{$tag}.txt i(vvin)
end
rusage all
.endc
.end
