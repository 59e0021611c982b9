* the ldo level from its blocks, opened in the feedback path, for the loop benches
.include spice/slope.spice
.include spice/setpoint.spice
.include spice/replica.spice
.include benches/drive.spice
.include benches/codes.spice

xcore vin 0 en_reg pg pc pg ptat_core
xbias vin 0 pg pc ibp_amp ibn_amp ib_v2i ib_v2if bias
xslope vin 0 en_reg pg pc vflat ib_v2i ib_v2if pgv pcv pgf pcf slope
xset vin 0 vref vout fb vset_tap vflat l5 l4 l3 l2 l1 l0 s3 s2 s1 s0 sneg pgv pcv pgf pcf setpoint
xamp vin 0 vset fbamp gate vout ibp_amp ibn_amp isense error_amp
xpass vin 0 en_reg gate vout isense pass_device
cw_gate gate 0 100f
cw_isense isense 0 20f
cw_bias ibp_amp 0 20f
xrep vin vout 0 en_rep frep replica
cw_vout vout 0 200f

* probes: loop break between the divider tap and the amplifier's FB input (plus on the
* amplifier's side), current injection, and a VSET offset for the sign check and the
* closed-loop response. Cc, the boost and every other internal loop stay closed.
vprobe fbamp fb dc 0 ac 0
iinj 0 fb dc 0 ac 0
vsign vset vset_tap dc 0 ac 0

* current injection at the boost diode, the driven side of the amplifier's Vloop
iboost 0 xamp.q dc 0 ac 0

iload vout 0 dc {iload}

xcout vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=54 m=54
xcfrep frep 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1
