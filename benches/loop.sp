* loop gain of the regulator at iload, built from its blocks with a probe between the pass device and VOUT
.param lev=8 slp=15 neg=0 ramp=0 tdel=1u tramp=1u trep=1
.include spice/slope.spice
.include spice/setpoint.spice
.include spice/replica.spice
.include benches/drive.spice
.include benches/codes.spice

* the ldo level, opened at the pass device's drain
xcore vin 0 en_reg pg pc pg ptat_core
xbias vin 0 pg pc ibp_amp ibn_amp ib_v2i ib_v2if bias
xslope vin 0 en_reg pg pc vflat ib_v2i ib_v2if pgv pcv pgf pcf slope
xset vin 0 vref vout fb vset_tap vflat l5 l4 l3 l2 l1 l0 s3 s2 s1 s0 sneg pgv pcv pgf pcf setpoint
xamp vin 0 vset fb gate vout ibp_amp ibn_amp isense error_amp
xpass vin 0 en_reg gate vpass isense pass_device
cw_pg pg 0 30f
cw_pc pc 0 30f
cw_gate gate 0 100f
cw_isense isense 0 20f
cw_bias ibp_amp 0 20f
xrep vin vout 0 en_rep frep replica
cw_vout vout 0 200f

* probes: loop break (plus on the VOUT side), current injection, and a VSET offset for the sign check
vprobe vout vpass dc 0 ac 0
iinj 0 vpass dc 0 ac 0
vsign vset vset_tap dc 0

iload vout 0 dc {iload}

xcout vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=54 m=54
xcfrep frep 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1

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

  * voltage injection, then current injection
  alter vprobe acmag = 1
  ac dec 20 10 100meg
  wrdata $inputdir/loopv_{$tag}.txt v(vpass) v(vout)
  alter vprobe acmag = 0
  alter iinj acmag = 1
  ac dec 20 10 100meg
  wrdata $inputdir/loopi_{$tag}.txt i(vprobe)
  alter iinj acmag = 0
end
rusage all
.endc
.end
