* PTAT filter corner and start-up bypass, fed by the real core and VPTAT
.param tramp=1u ten=250u vstart={vdd} cdrive=1

.option abstol=1e-15 chgtol=1e-18 reltol=1e-5

* supply through 10 ohm, EN from its own source pulsed low once after the bypass opens
* (both start at vdd for the operating point and the corner)
vsup sup 0 pwl(0 {vstart} {tramp} {vdd})
rsup sup vin 10
vens ens 0 pwl(0 {vstart} {tramp} {vdd} {ten} {vdd} {ten+10n} 0 {ten+20u} 0 {ten+20u+10n} {vdd})
ren ens en 1k

xcore vin 0 en pg pc pg ptat_core
xvp vin 0 pg pc vptat vptat
xflt vin 0 en pg pc vptat vfilt filter

* v2i input gate on VFILT
xlg 0 vfilt 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* AC drive into VPTAT for the corner, taken out for the transients
cinj vptat inj {cdrive}
vinj inj 0 dc 0 ac 1
vdref vd 0 {vdd}
btemp tc 0 v=temper

.control
set num_threads=1

* corner from the operating point, core checked and bypass open
op
let vt = 1.380649e-23*(v(tc)+273.15)/1.602176634e-19
let rp_drop = (v(xcore.b)-v(xcore.e2))/(vt*ln(8))
if abs(rp_drop - 1) > 0.2
  echo state: the drop on R_P is not V_T ln 8
  quit 1
end
if v(xflt.open) < 0.9*v(vd)
  echo state: bypass not open at the operating point
  quit 1
end
set vpop = "$&v(vptat)"
ac dec 20 0.01 1k
let hdb = db(v(vfilt)/v(vptat))
meas ac fc_hz when hdb=-3.0103
set fcv = "$&fc_hz"

* fast ramp, then EN low for 20 us and back
alterparam vstart=0
alterparam cdrive=1e-18
reset
option method=gear
tran 0.2u 500u
meas tran vddv find v(vd) at=1u
meas tran t90 when v(vin)=0.9*vddv rise=1
meas tran topen when v(xflt.open)=0.5*vddv rise=1
meas tran vpfin find v(vptat) at=245u
let tb = topen - 1u
let ta = topen + 5u
meas tran vfb find v(vfilt) at=$&tb
meas tran vfa find v(vfilt) at=$&ta
meas tran vfe find v(vfilt) at=245u
meas tran tclose when v(xflt.open)=0.5*vddv fall=1
meas tran treopen when v(xflt.open)=0.5*vddv rise=2
meas tran vpfin2 find v(vptat) at=495u
if abs(vpfin/$vpop - 1) > 0.01
  echo state: VPTAT did not settle after the fast ramp
  quit 1
end
meas tran vfe2 find v(vfilt) at=495u
let open_1us_us = (topen - t90)*1e6
let err_open_1us_mv = (vfb - vpfin)*1e3
let step_open_1us_uv = (vfa - vfb)*1e6
let err_end_1us_mv = (vfe - vpfin)*1e3
let close_after_en_us = (tclose - 250u)*1e6
let reopen_after_en_us = (treopen - 270u)*1e6
let err_reopen_mv = (vfe2 - vpfin2)*1e3
set r1 = "$&open_1us_us"
set r2 = "$&err_open_1us_mv"
set r3 = "$&step_open_1us_uv"
set r4 = "$&err_end_1us_mv"
set r5 = "$&close_after_en_us"
set r6 = "$&reopen_after_en_us"
set r7 = "$&err_reopen_mv"

* slow ramp, EN stays high
alterparam tramp=1m
alterparam ten=10
reset
tran 0.5u 1.3m
meas tran vddv find v(vd) at=1u
meas tran topen when v(xflt.open)=0.5*vddv rise=1
meas tran vin_open_1ms_v find v(vin) at=topen
meas tran vpfin find v(vptat) at=1.29m
let tb = topen - 1u
let ta = topen + 5u
meas tran vfb find v(vfilt) at=$&tb
meas tran vfa find v(vfilt) at=$&ta
meas tran vfe find v(vfilt) at=1.29m
if abs(vpfin/$vpop - 1) > 0.01
  echo state: VPTAT did not settle after the slow ramp
  quit 1
end
let open_1ms_us = topen*1e6
let err_open_1ms_mv = (vfb - vpfin)*1e3
let step_open_1ms_uv = (vfa - vfb)*1e6
let err_end_1ms_mv = (vfe - vpfin)*1e3

let open_1us_us = $r1
let err_open_1us_mv = $r2
let step_open_1us_uv = $r3
let err_end_1us_mv = $r4
let close_after_en_us = $r5
let reopen_after_en_us = $r6
let err_reopen_mv = $r7
let fc_hz = $fcv
print fc_hz
print open_1us_us err_open_1us_mv step_open_1us_uv err_end_1us_mv
print close_after_en_us reopen_after_en_us err_reopen_mv
print open_1ms_us vin_open_1ms_v err_open_1ms_mv step_open_1ms_uv err_end_1ms_mv
.endc
.end
