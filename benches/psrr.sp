* supply rejection at VOUT, 3 mA, slope 15 at 1.30 V and at the top of the band, both polarities
.param lev=8 slp=15 neg=0 ramp=0 tdel=1u tramp=1u trep=1
.include benches/fixture.spice
iload vout 0 dc 3m

.control
set num_threads=1

* Every operating point is the state 300 us after VIN steps up from zero, because
* Newton and gmin stepping can land on the core's zero-current state. reset
* clears the setting, so it follows every reset.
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
  optran 0 0 0 100n 300u 0
  op
  let lev = $lv
  let slp = 15
  let neg = $ng
  let vout = v(vout)
  let vrp = v(xdut.xldo.xcore.b) - v(xdut.xldo.xcore.e2)
  let vpt = v(xdut.xldo.xslope.vptat)
  let ru = -1/i(vru)
  print lev slp neg vout vrp vpt ru > $inputdir/state_{$tag}.txt
  alter vvin acmag = 1
  ac dec 20 1k 10meg
  wrdata $inputdir/psrr_{$tag}.txt v(vout) v(vin)
end
rusage all
.endc
.end
