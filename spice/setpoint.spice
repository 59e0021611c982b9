* setpoint: level ladder, tap tree, feedback divider and slope DAC

.subckt setpoint VIN VSS VREF VOUT FB VSET VFLAT
+ LEVEL5 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0 SLOPE3 SLOPE2 SLOPE1 SLOPE0 SLOPE_NEG
+ PGV PCV PGF PCF
xladder VREF VSS
+ T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48
+ T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32
+ T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16
+ T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ VFLAT ladder
xtap VIN VSS
+ T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48
+ T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32
+ T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16
+ T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ LEVEL5 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0 VSET tap_select
xfb VOUT FB VSS fb_divider
xdac VIN VSS FB VSET PGV PCV PGF PCF SLOPE3 SLOPE2 SLOPE1 SLOPE0 SLOPE_NEG slope_dac

* wire estimates
cw_vset VSET VSS 20f
cw_fb FB VSS 30f
cw_vflat VFLAT VSS 20f
.ends
