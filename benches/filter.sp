* PTAT filter corner at the bench temperature, from the core, VPTAT and the filter, loaded by the converter
.param ramp=0 tdel=1u tramp=1u trep=1
.include benches/drive.spice

* VFILT sits behind about 5 Gohm, so the default tolerances leave it off VPTAT
.option abstol=1e-15 chgtol=1e-18

* seed the mirror gates near their running values, away from the core's zero-current state
.nodeset v(pg)={vdd-1.1} v(pc)={vdd-1.35}

xcore vin 0 en_reg pg pc pg ptat_core
xbias vin 0 pg pc ibp_amp ibn_amp ib_v2i ib_v2if bias
xvptat vin 0 pg pc vptat vptat
xfilter vin 0 en_reg pg pc vptat vfilt filter
xv2i vin 0 vfilt ib_v2i pgv pcv v2i

* wire estimates as in the slope level
cw_pg pg 0 30f
cw_pc pc 0 30f
cw_vptat vptat 0 10f
cw_vfilt vfilt 0 10f
cw_pgv pgv 0 40f
cw_pcv pcv 0 40f

* the bias outputs that feed the error amplifier and the flat converter, into diodes
xdn1 ibn_amp ibn_amp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8
xdn2 ib_v2if ib_v2if 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8
xdp1 ibp_amp ibp_amp vin vin sky130_fd_pr__pfet_01v8 w=4 l=8

* AC current into VPTAT; the corner is read from VFILT over VPTAT
iac 0 vptat dc 0 ac 1u

.control
set num_threads=1

* A DC operating point, not a power-up transient: the resistor's gate bias VGR
* settles about 4 ms after power-up on its replica chain's small current, so at
* 300 us it still sits near VPTAT and the corner reads 40 times low.
op
let vrp = v(xcore.b) - v(xcore.e2)
let vpt = v(vptat)
let ru = -1/i(vru)
let open = v(xfilter.open)
let vin = v(vin)
print vrp vpt ru open vin > $inputdir/state.txt

ac dec 20 0.01 1k
wrdata $inputdir/filter.txt v(vfilt) v(vptat)
rusage all
.endc
.end
