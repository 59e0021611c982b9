* PTAT core with VPTAT, filter and bias from a VIN ramp, two ramps and a slow sag
.param tramp=1u tsag=1

.option abstol=1e-15 chgtol=1e-18 reltol=1e-5

* supply through 10 ohm, EN pulled up to it
vsup sup 0 pwl(0 0 {tramp} {vdd} {tsag} {vdd} {tsag+1m} 1.0)
rsup sup vin 10
ren sup en 10k

xcore vin 0 en pg pc pg ptat_core
xvp vin 0 pg pc vptat vptat
xflt vin 0 en pg pc vptat vfilt filter
xbias vin 0 pg pc ibp ibn ibv ibf bias

* next stages: the error amplifier's diodes and the OTA bias diodes
xlp lp lp vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmp lp ibp 0
vmn ibn ln 0
xln ln ln 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmv ibv lv 0
xlv lv lv 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmf ibf lf 0
xlf lf lf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlg 0 vfilt 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* R_P measured in the same run, at about its own drop
xrp1 rp rp1 0 sky130_fd_pr__res_high_po w=1 l=14
xrp2 rp1 rp2 0 sky130_fd_pr__res_high_po w=1 l=14
xrp3 rp2 rp3 0 sky130_fd_pr__res_high_po w=1 l=14
xrp4 rp3 rp4 0 sky130_fd_pr__res_high_po w=1 l=14
xrp5 rp4 0 0 sky130_fd_pr__res_high_po w=1 l=14
vrp rp 0 0.055
btemp tc 0 v=temper
vdref vd 0 {vdd}

.control
set num_threads=1
option method=gear

* fast ramp
tran 0.1u 150u
let rpv = 0.055/(-i(vrp))
let vt = 1.380649e-23*(v(tc)+273.15)/1.602176634e-19
let icore = (v(xcore.b)-v(xcore.e2))/rpv
meas tran ifin find icore at=140u
let err = abs(icore/ifin - 1)
meas tran vddv find v(vd) at=1u
meas tran t90 when v(vin)=0.9*vddv rise=1
meas tran tin when err=0.02 fall=last
let settle_1us_us = (tin - t90)*1e6
if settle_1us_us < 0
  let settle_1us_us = 0
end
set settle_fast = "$&settle_1us_us"

* slow ramp, then VIN sags to 1.0 V to find where the core gives up
alterparam tramp=1m
alterparam tsag=1.2m
reset
tran 0.5u 2.2m
let rpv = 0.055/(-i(vrp))
let vt = 1.380649e-23*(v(tc)+273.15)/1.602176634e-19
let icore = (v(xcore.b)-v(xcore.e2))/rpv
meas tran ifin find icore at=1.19m
meas tran vtc find vt at=1.19m
meas tran rpfin find rpv at=1.19m
let err = abs(icore/ifin - 1)
meas tran vddv find v(vd) at=1u
meas tran t90 when v(vin)=0.9*vddv rise=1
meas tran tin when err=0.02 fall=last
let settle_1ms_us = (tin - t90)*1e6
if settle_1ms_us < 0
  let settle_1ms_us = 0
end
meas tran tsagged when err=0.001 rise=last
meas tran vin_min_v find v(vin) at=tsagged
let headroom_mv = (vddv - vin_min_v)*1e3

* operating state before the figures
let core_ratio = ifin*rpfin/(vtc*ln(8))
if abs(core_ratio - 1) > 0.2
  echo state: core current is not V_T ln 8 / R_P
  quit 1
end
meas tran icore_ua find icore at=1.19m
let icore_ua = icore_ua*1e6
meas tran vptat_v find v(vptat) at=1.19m
meas tran vfilt_v find v(vfilt) at=1.19m
let vfilt_err_mv = (vfilt_v - vptat_v)*1e3
meas tran ibp_amp_ua find i(vmp) at=1.19m
meas tran ibn_amp_ua find i(vmn) at=1.19m
meas tran ib_v2i_ua find i(vmv) at=1.19m
meas tran ib_v2if_ua find i(vmf) at=1.19m
meas tran isup avg i(vsup) from=1.15m to=1.19m
let ibp_amp_ua = ibp_amp_ua*1e6
let ibn_amp_ua = ibn_amp_ua*1e6
let ib_v2i_ua = ib_v2i_ua*1e6
let ib_v2if_ua = ib_v2if_ua*1e6
let isupply_ua = -isup*1e6

print core_ratio icore_ua vptat_v vfilt_v vfilt_err_mv
print ibp_amp_ua ibn_amp_ua ib_v2i_ua ib_v2if_ua isupply_ua
let settle_1us_us = $settle_fast
print settle_1us_us settle_1ms_us headroom_mv
.endc
.end
