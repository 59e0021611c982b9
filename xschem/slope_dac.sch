v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slope DAC at FB: PTAT sinks, or flat sinks and PTAT sources when SLOPE_NEG is high} -200 -700 0 0 0.3 0.3 {}
T {Every unit conducts all the time on a filtered gate line, and the code steers its drain, so a code change puts no charge on a line.} -200 -660 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -620 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -600 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -580 0 0 {name=p3 lab=FB}
C {devices/iopin.sym} -200 -560 0 0 {name=p4 lab=VSET}
C {devices/iopin.sym} -200 -540 0 0 {name=p5 lab=VSETB}
C {devices/iopin.sym} -200 -520 0 0 {name=p6 lab=PGV}
C {devices/iopin.sym} -200 -500 0 0 {name=p7 lab=PCV}
C {devices/iopin.sym} -200 -480 0 0 {name=p8 lab=PGF}
C {devices/iopin.sym} -200 -460 0 0 {name=p9 lab=PCF}
C {devices/iopin.sym} -200 -440 0 0 {name=p10 lab=SLOPE[3:0]}
C {devices/iopin.sym} -200 -420 0 0 {name=p11 lab=SLOPE_NEG}
T {code inverters} -200 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MIP[3:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l12 lab=SB[3:0]}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l13 lab=VIN}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l14 lab=SLOPE[3:0]}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l15 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=MIN[3:0] W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l16 lab=SB[3:0]}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l18 lab=SLOPE[3:0]}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MNP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l20 lab=NEGB}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l21 lab=VIN}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l22 lab=SLOPE_NEG}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l23 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l24 lab=NEGB}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l26 lab=SLOPE_NEG}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l27 lab=VSS}
T {source enables: SRCB = NAND(SLOPE, SLOPE_NEG), SRC its complement} 100 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MAP1[3:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l28 lab=SRCB[3:0]}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l29 lab=VIN}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l30 lab=SLOPE[3:0]}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l31 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MAP2[3:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l32 lab=SRCB[3:0]}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l33 lab=VIN}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l34 lab=SLOPE_NEG}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l35 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MAN1[3:0] W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l36 lab=SRCB[3:0]}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l37 lab=NA[3:0]}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l38 lab=SLOPE[3:0]}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MAN2[3:0] W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l40 lab=NA[3:0]}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l42 lab=SLOPE_NEG}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MSP[3:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l44 lab=SRC[3:0]}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l45 lab=VIN}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l46 lab=SRCB[3:0]}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l47 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MSN[3:0] W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l48 lab=SRC[3:0]}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l50 lab=SRCB[3:0]}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l51 lab=VSS}
T {sink reference: 6 units copied from PGV, or from PGF when SLOPE_NEG is high} 400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -600 0 0 {name=MRP W=6 L=12 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l52 lab=YRP}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l53 lab=VIN}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l54 lab=PGV}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l55 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -600 0 0 {name=MRF W=6 L=12 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l56 lab=YRF}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l57 lab=VIN}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l58 lab=PGF}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l59 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -600 0 0 {name=MKRP W=36 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l60 lab=RP}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l61 lab=YRP}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l62 lab=PCV}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l63 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -600 0 0 {name=MKRF W=36 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l64 lab=RF}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l65 lab=YRF}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l66 lab=PCF}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l67 lab=VIN}
T {nfet selects: RD sits near 0.17 to 0.47 V, too low for a pfet switch} 400 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -450 0 0 {name=MSWP W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l68 lab=RP}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l69 lab=RD}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l70 lab=NEGB}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -450 0 0 {name=MSWF W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l72 lab=RF}
C {devices/lab_pin.sym} 720 -420 0 0 {name=l73 lab=RD}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l74 lab=SLOPE_NEG}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l75 lab=VSS}
T {reference, 6 sink units, drain held at VSET by the amplifier below} 860 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -450 0 0 {name=MREF W=20 L=20 nf=1 mult=6 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l76 lab=RD}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l78 lab=NG}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l79 lab=VSS}
T {drain amplifier: holds RD at VSET, where the loop holds FB, so the reference and the sinks see the same Vds. It senses VSET and not FB to keep it out of the regulator's loop.} 1300 -700 0 0 0.2 0.2 {}
T {tail, one PTAT unit} 1300 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -600 0 0 {name=MAT W=6 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=l80 lab=ATAIL}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l81 lab=VIN}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l82 lab=PGV}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l83 lab=VIN}
T {four more units while the line is bypassed, so NG slews the line in about 10 us} 1500 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -600 0 0 {name=MATB W=6 L=12 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l84 lab=ATB}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l85 lab=VIN}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l86 lab=PGV}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l87 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MATS W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -570 0 0 {name=l88 lab=ATAIL}
C {devices/lab_pin.sym} 1720 -630 0 0 {name=l89 lab=ATB}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l90 lab=BSTB}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l91 lab=VIN}
T {pair Vsg of 0.7 to 1 V lifts ATAIL clear of the load's Vgs at VSET = 0.17 V} 1300 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -450 0 0 {name=MA1 W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -420 0 0 {name=l92 lab=AD1}
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l93 lab=ATAIL}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l94 lab=SENSE}
C {devices/lab_pin.sym} 1320 -450 0 0 {name=l95 lab=ATAIL}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -450 0 0 {name=MA2 W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -420 0 0 {name=l96 lab=NG}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l97 lab=ATAIL}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l98 lab=VSET}
C {devices/lab_pin.sym} 1520 -450 0 0 {name=l99 lab=ATAIL}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -350 0 0 {name=MAN3 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -380 0 0 {name=l100 lab=AD1}
C {devices/lab_pin.sym} 1320 -320 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=l102 lab=AD1}
C {devices/lab_pin.sym} 1320 -350 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -350 0 0 {name=MAN4 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -380 0 0 {name=l104 lab=NG}
C {devices/lab_pin.sym} 1520 -320 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l106 lab=AD1}
C {devices/lab_pin.sym} 1520 -350 0 0 {name=l107 lab=VSS}
T {Miller cap across the reference, 45 by 45 um: 30 by 30 left the amplifier 40 degrees at ff_hot} 1700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -350 0 0 {name=CC W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -380 0 0 {name=l108 lab=NG}
C {devices/lab_pin.sym} 1700 -320 0 0 {name=l109 lab=RD}
T {0 V, loop break for the stability bench} 1900 -420 0 0 0.2 0.2 {}
C {devices/vsource.sym} 1900 -350 0 0 {name=Vloop value=0}
C {devices/lab_pin.sym} 1900 -380 0 0 {name=l110 lab=SENSE}
C {devices/lab_pin.sym} 1900 -320 0 0 {name=l111 lab=RD}
T {sink line filter} 400 0 0 0 0.2 0.2 {}
T {Every junction on NGL sits in a well on NG, so no diode leaks into the line. The resistor's Vsg is NG itself, which tracks the sinks' threshold: about 60 Gohm at tt, 5 Gohm at ff_hot.} 400 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 150 0 0 {name=MRN W=0.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 180 0 0 {name=l112 lab=NGL}
C {devices/lab_pin.sym} 520 120 0 0 {name=l113 lab=NG}
C {devices/lab_pin.sym} 480 150 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 520 150 0 0 {name=l115 lab=NG}
T {bypass, in its own p-well on NG: a pfet at a Vsg of NG took over 300 us to charge the line at ss_cold} 540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MBN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 0 {name=l116 lab=NGL}
C {devices/lab_pin.sym} 720 180 0 0 {name=l117 lab=NG}
C {devices/lab_pin.sym} 680 150 0 0 {name=l118 lab=BYP}
C {devices/lab_pin.sym} 720 150 0 0 {name=l119 lab=NG}
T {100 pF: kT/C reaches VOUT with the lift times gm/I of the sinks} 890 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 150 0 0 {name=CNL[19:0] W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 120 0 0 {name=l120 lab=NGL}
C {devices/lab_pin.sym} 900 180 0 0 {name=l121 lab=VSS}
T {NG rises by about 8 mV a volt as VSET falls, and the line alone would follow a level change only over seconds. VSETB moves against VSET, and this cap, near that fraction of the line, moves NGL with it at once.} 890 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CK W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 0 {name=l122 lab=NGL}
C {devices/lab_pin.sym} 900 430 0 0 {name=l123 lab=VSETB}
T {binary sinks, 15 units of lvt W 20 L 20. The kit gives them about 1.2 times the shot noise against 1.45 for nfet_01v8 W 14 L 14, and they still hold their current at FB = 0.17 V} 1100 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 150 0 0 {name=MSK[14:0] W=20 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l124 lab=YK[3],YK[3],YK[3],YK[3],YK[3],YK[3],YK[3],YK[3],YK[2],YK[2],YK[2],YK[2],YK[1],YK[1],YK[0]}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l126 lab=NGL}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l127 lab=VSS}
T {sink steering: FB or DUMP} 1300 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MKF[3:0] W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 0 0 {name=l128 lab=FB}
C {devices/lab_pin.sym} 1320 180 0 0 {name=l129 lab=YK[3:0]}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l130 lab=SLOPE[3:0]}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MKD[3:0] W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l132 lab=DUMP}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l133 lab=YK[3:0]}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l134 lab=SB[3:0]}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l135 lab=VSS}
T {source line filter} 400 400 0 0 0.2 0.2 {}
T {VGP sits one sink Vgs below PGV, so MRPL sees the same Vsg as MRN. MGPD's body is its source, in its own p-well.} 400 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 550 0 0 {name=MGPD W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 520 0 0 {name=l136 lab=PGV}
C {devices/lab_pin.sym} 520 580 0 0 {name=l137 lab=VGP}
C {devices/lab_pin.sym} 480 550 0 0 {name=l138 lab=PGV}
C {devices/lab_pin.sym} 520 550 0 0 {name=l139 lab=VGP}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MGPS W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 0 {name=l140 lab=VGP}
C {devices/lab_pin.sym} 520 730 0 0 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 480 700 0 0 {name=l142 lab=NG}
C {devices/lab_pin.sym} 520 700 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 550 0 0 {name=MRPL W=0.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 580 0 0 {name=l144 lab=PGL}
C {devices/lab_pin.sym} 720 520 0 0 {name=l145 lab=PGV}
C {devices/lab_pin.sym} 680 550 0 0 {name=l146 lab=VGP}
C {devices/lab_pin.sym} 720 550 0 0 {name=l147 lab=PGV}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 550 0 0 {name=MBP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 580 0 0 {name=l148 lab=PGL}
C {devices/lab_pin.sym} 920 520 0 0 {name=l149 lab=PGV}
C {devices/lab_pin.sym} 880 550 0 0 {name=l150 lab=OPD}
C {devices/lab_pin.sym} 920 550 0 0 {name=l151 lab=PGV}
T {25 pF to VIN, so the sources' gates follow the supply. 100 pF slowed PGV by about 100 us at power-up.} 1090 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 550 0 0 {name=CPL[4:0] W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l152 lab=PGL}
C {devices/lab_pin.sym} 1100 580 0 0 {name=l153 lab=VIN}
T {binary PTAT sources, 15 units like M0 in v2i} 1300 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 550 0 0 {name=MSC[14:0] W=6 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 580 0 0 {name=l154 lab=YS[3],YS[3],YS[3],YS[3],YS[3],YS[3],YS[3],YS[3],YS[2],YS[2],YS[2],YS[2],YS[1],YS[1],YS[0]}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l155 lab=VIN}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l156 lab=PGL}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l157 lab=VIN}
T {source cascodes, one a bit, W scaled with the bit} 1500 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 550 0 0 {name=MKS3 W=48 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 580 0 0 {name=l158 lab=ZS[3]}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l159 lab=YS[3]}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l160 lab=PCV}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l161 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 550 0 0 {name=MKS2 W=24 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1670 580 0 0 {name=l162 lab=ZS[2]}
C {devices/lab_pin.sym} 1670 520 0 0 {name=l163 lab=YS[2]}
C {devices/lab_pin.sym} 1630 550 0 0 {name=l164 lab=PCV}
C {devices/lab_pin.sym} 1670 550 0 0 {name=l165 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 550 0 0 {name=MKS1 W=12 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 580 0 0 {name=l166 lab=ZS[1]}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l167 lab=YS[1]}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l168 lab=PCV}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l169 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 550 0 0 {name=MKS0 W=6 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1970 580 0 0 {name=l170 lab=ZS[0]}
C {devices/lab_pin.sym} 1970 520 0 0 {name=l171 lab=YS[0]}
C {devices/lab_pin.sym} 1930 550 0 0 {name=l172 lab=PCV}
C {devices/lab_pin.sym} 1970 550 0 0 {name=l173 lab=VIN}
T {source steering: FB or VSS, with the cascode holding the unit's drain still} 1500 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MSF[3:0] W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l174 lab=FB}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l175 lab=ZS[3:0]}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l176 lab=SRC[3:0]}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 750 0 0 {name=MSD[3:0] W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l178 lab=ZS[3:0]}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l180 lab=SRCB[3:0]}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l181 lab=VSS}
T {DUMP follows VSET, so a sink keeps its Vds when it is steered away from FB} 2200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 100 0 0 {name=MDT W=6 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l182 lab=DTAIL}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l183 lab=VIN}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l184 lab=PGV}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l185 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2200 250 0 0 {name=MD1 W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l186 lab=DD1}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l187 lab=DTAIL}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l188 lab=VSET}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l189 lab=DTAIL}
C {sky130_fd_pr/pfet_01v8.sym} 2400 250 0 0 {name=MD2 W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l190 lab=DG}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l191 lab=DTAIL}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l192 lab=DSENSE}
C {devices/lab_pin.sym} 2420 250 0 0 {name=l193 lab=DTAIL}
T {0 V, loop break for the stability bench} 2800 200 0 0 0.2 0.2 {}
C {devices/vsource.sym} 2800 250 0 0 {name=Vloopd value=0}
C {devices/lab_pin.sym} 2800 220 0 0 {name=l194 lab=DSENSE}
C {devices/lab_pin.sym} 2800 280 0 0 {name=l195 lab=DUMP}
C {sky130_fd_pr/nfet_01v8.sym} 2200 350 0 0 {name=MDN3 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 320 0 0 {name=l196 lab=DD1}
C {devices/lab_pin.sym} 2220 380 0 0 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 2180 350 0 0 {name=l198 lab=DD1}
C {devices/lab_pin.sym} 2220 350 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 350 0 0 {name=MDN4 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l200 lab=DG}
C {devices/lab_pin.sym} 2420 380 0 0 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 2380 350 0 0 {name=l202 lab=DD1}
C {devices/lab_pin.sym} 2420 350 0 0 {name=l203 lab=VSS}
T {follower sources the steered sinks' current} 2600 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 250 0 0 {name=MDF W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 220 0 0 {name=l204 lab=VIN}
C {devices/lab_pin.sym} 2620 280 0 0 {name=l205 lab=DUMP}
C {devices/lab_pin.sym} 2580 250 0 0 {name=l206 lab=DG}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l207 lab=VSS}
T {keeper, one sink unit} 2600 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 450 0 0 {name=MDK W=20 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 420 0 0 {name=l208 lab=DUMP}
C {devices/lab_pin.sym} 2620 480 0 0 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 2580 450 0 0 {name=l210 lab=NG}
C {devices/lab_pin.sym} 2620 450 0 0 {name=l211 lab=VSS}
T {dominant pole} 2800 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 450 0 0 {name=CDG W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 420 0 0 {name=l212 lab=DG}
C {devices/lab_pin.sym} 2800 480 0 0 {name=l213 lab=VSS}
T {line bypass timer} 2200 600 0 0 0.2 0.2 {}
T {The cap to VIN holds TD high at power-up and closes both bypasses. A sink copy discharges it once the reference runs, about 60 us at ss_cold.} 2200 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 750 0 0 {name=CTD W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 720 0 0 {name=l214 lab=TD}
C {devices/lab_pin.sym} 2200 780 0 0 {name=l215 lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 750 0 0 {name=MTD W=4 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l216 lab=TD}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l218 lab=NG}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l219 lab=VSS}
T {inverters, starved where the bypasses turn off} 2600 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 750 0 0 {name=MOP W=1 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 780 0 0 {name=l220 lab=OPD}
C {devices/lab_pin.sym} 2620 720 0 0 {name=l221 lab=VIN}
C {devices/lab_pin.sym} 2580 750 0 0 {name=l222 lab=TD}
C {devices/lab_pin.sym} 2620 750 0 0 {name=l223 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 2600 900 0 0 {name=MON W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 870 0 0 {name=l224 lab=OPD}
C {devices/lab_pin.sym} 2620 930 0 0 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l226 lab=TD}
C {devices/lab_pin.sym} 2620 900 0 0 {name=l227 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 750 0 0 {name=MBIP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 780 0 0 {name=l228 lab=BYP}
C {devices/lab_pin.sym} 2820 720 0 0 {name=l229 lab=VIN}
C {devices/lab_pin.sym} 2780 750 0 0 {name=l230 lab=OPD}
C {devices/lab_pin.sym} 2820 750 0 0 {name=l231 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MBIN W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l232 lab=BYP}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l234 lab=OPD}
C {devices/lab_pin.sym} 2820 900 0 0 {name=l235 lab=VSS}
T {boost off at a higher TD than the bypass, so NG has settled again when the line lets go} 3000 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 750 0 0 {name=MHP W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 780 0 0 {name=l236 lab=BSTB}
C {devices/lab_pin.sym} 3020 720 0 0 {name=l237 lab=VIN}
C {devices/lab_pin.sym} 2980 750 0 0 {name=l238 lab=TD}
C {devices/lab_pin.sym} 3020 750 0 0 {name=l239 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=MHN W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 870 0 0 {name=l240 lab=BSTB}
C {devices/lab_pin.sym} 3020 930 0 0 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l242 lab=TD}
C {devices/lab_pin.sym} 3020 900 0 0 {name=l243 lab=VSS}
