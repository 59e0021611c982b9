* ldo: the regulator from its leaf cells and the two levels above them

.subckt ldo VIN VSS VREF EN_REG
+ LEVEL5 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0 SLOPE3 SLOPE2 SLOPE1 SLOPE0 SLOPE_NEG VOUT
xcore VIN VSS EN_REG PG PC CORE_OUT ptat_core
* 0 V, the core loop closed here, where the stability bench breaks it
vloop_core PG CORE_OUT 0
xbias VIN VSS PG PC IBP_AMP IBN_AMP IB_V2I IB_V2IF bias
xslope VIN VSS EN_REG PG PC VFLAT IB_V2I IB_V2IF PGV PCV PGF PCF slope
xset VIN VSS VREF VOUT FB VSET VFLAT
+ LEVEL5 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0 SLOPE3 SLOPE2 SLOPE1 SLOPE0 SLOPE_NEG
+ PGV PCV PGF PCF setpoint
xamp VIN VSS VSET FB GATE VOUT IBP_AMP IBN_AMP ISENSE error_amp
xpass VIN VSS EN_REG GATE VOUT ISENSE pass_device

* wire estimates
cw_gate GATE VSS 100f
cw_isense ISENSE VSS 20f
cw_bias IBP_AMP VSS 20f
.ends
