* PTAT core alone from a 1 us VIN ramp, loaded by a copy like the vptat branch
.option abstol=1e-15 chgtol=1e-18 reltol=1e-5

vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vin 10
ren sup en 10k

xcore vin 0 en pg pc pg ptat_core

* next stages: one copy of the core current into 1 V, and the gates of the bias copies
xmp d pg vin vin sky130_fd_pr__pfet_01v8 w=80 l=10 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xmc out pc d vin sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
vcopy out 0 1.0
xgp vin pg vin vin sky130_fd_pr__pfet_01v8 w=92 l=20 nf=1 ad=26.68 as=26.68 pd=184.58 ps=184.58
xgc vin pc vin vin sky130_fd_pr__pfet_01v8 w=45 l=2 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58

* R_P built alike and measured in the same run at about its own drop
xrp1 rp rp1 0 sky130_fd_pr__res_high_po w=1 l=14
xrp2 rp1 rp2 0 sky130_fd_pr__res_high_po w=1 l=14
xrp3 rp2 rp3 0 sky130_fd_pr__res_high_po w=1 l=14
xrp4 rp3 rp4 0 sky130_fd_pr__res_high_po w=1 l=14
xrp5 rp4 0 0 sky130_fd_pr__res_high_po w=1 l=14
vrp rp 0 0.055
btemp tc 0 v=temper

.control
set num_threads=1
option method=gear
save v(xcore.b) v(xcore.e2) v(xcore.pg) v(tc) i(vcopy) i(vrp) i(vsup)
tran 0.1u 150u

* the mirrored copy against V_T ln 8 / R_P once settled; the start-up injectors
* also feed R_P, so the drop on R_P alone would pass a core held by them
let vt = 1.380649e-23*(v(tc)[0] + 273.15)/1.602176634e-19
let vrp_drop = v(xcore.b) - v(xcore.e2)
meas tran drop_v avg vrp_drop from=130u to=150u
meas tran icopy avg i(vcopy) from=130u to=150u
meas tran isup avg i(vsup) from=130u to=150u
let rp_kohm = 0.055/(-i(vrp)[0])/1e3
let core_ratio = icopy*rp_kohm*1e3/(vt*ln(8))
let icore_ua = drop_v/(rp_kohm*1e3)*1e6
let icopy_ua = icopy*1e6
let isupply_ua = -isup*1e6
print core_ratio icore_ua icopy_ua rp_kohm isupply_ua
.endc
.end
