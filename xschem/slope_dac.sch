v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slope DAC at FB: PTAT sinks, or flat sinks and PTAT sources when SLOPE_NEG is high} -200 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -540 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -510 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -480 0 0 {name=p3 lab=FB}
C {devices/iopin.sym} -200 -465 0 0 {name=p3a lab=VSET}
C {devices/iopin.sym} -200 -450 0 0 {name=p4 lab=PGV}
C {devices/iopin.sym} -200 -435 0 0 {name=p4a lab=PCV}
C {devices/iopin.sym} -200 -420 0 0 {name=p5 lab=PGF}
C {devices/iopin.sym} -200 -405 0 0 {name=p5a lab=PCF}
C {devices/iopin.sym} -200 -390 0 0 {name=p6 lab=SLOPE[3:0]}
C {devices/iopin.sym} -200 -360 0 0 {name=p7 lab=SLOPE_NEG}

T {code inverters} -200 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MIP[3:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -170 0 0 {name=p8 lab=SB[3:0]}
C {devices/lab_pin.sym} -120 -200 0 0 {name=p9 lab=SLOPE[3:0]}
C {devices/lab_pin.sym} -80 -230 0 0 {name=p10 lab=VIN}
C {devices/lab_pin.sym} -80 -200 0 0 {name=p11 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=MIN[3:0] W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 0 0 {name=p12 lab=SB[3:0]}
C {devices/lab_pin.sym} -120 -100 0 0 {name=p13 lab=SLOPE[3:0]}
C {devices/lab_pin.sym} -80 -70 0 0 {name=p14 lab=VSS}
C {devices/lab_pin.sym} -80 -100 0 0 {name=p15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MNP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=p16 lab=NEGB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p17 lab=SLOPE_NEG}
C {devices/lab_pin.sym} 20 -230 0 0 {name=p18 lab=VIN}
C {devices/lab_pin.sym} 20 -200 0 0 {name=p19 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=p20 lab=NEGB}
C {devices/lab_pin.sym} -20 -100 0 0 {name=p21 lab=SLOPE_NEG}
C {devices/lab_pin.sym} 20 -70 0 0 {name=p22 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 0 {name=p23 lab=VSS}

T {source enables: SRCB = NAND(SLOPE, SLOPE_NEG), SRC its complement} 100 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MAP1[3:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -170 0 0 {name=p24 lab=SRCB[3:0]}
C {devices/lab_pin.sym} 80 -200 0 0 {name=p25 lab=SLOPE[3:0]}
C {devices/lab_pin.sym} 120 -230 0 0 {name=p26 lab=VIN}
C {devices/lab_pin.sym} 120 -200 0 0 {name=p27 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MAP2[3:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=p28 lab=SRCB[3:0]}
C {devices/lab_pin.sym} 180 -200 0 0 {name=p29 lab=SLOPE_NEG}
C {devices/lab_pin.sym} 220 -230 0 0 {name=p30 lab=VIN}
C {devices/lab_pin.sym} 220 -200 0 0 {name=p31 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MAN1[3:0] W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=p32 lab=SRCB[3:0]}
C {devices/lab_pin.sym} 80 -100 0 0 {name=p33 lab=SLOPE[3:0]}
C {devices/lab_pin.sym} 120 -70 0 0 {name=p34 lab=NA[3:0]}
C {devices/lab_pin.sym} 120 -100 0 0 {name=p35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MAN2[3:0] W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=p36 lab=NA[3:0]}
C {devices/lab_pin.sym} 180 -100 0 0 {name=p37 lab=SLOPE_NEG}
C {devices/lab_pin.sym} 220 -70 0 0 {name=p38 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 0 {name=p39 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MSP[3:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 0 {name=p40 lab=SRC[3:0]}
C {devices/lab_pin.sym} 280 -200 0 0 {name=p41 lab=SRCB[3:0]}
C {devices/lab_pin.sym} 320 -230 0 0 {name=p42 lab=VIN}
C {devices/lab_pin.sym} 320 -200 0 0 {name=p43 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MSN[3:0] W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=p44 lab=SRC[3:0]}
C {devices/lab_pin.sym} 280 -100 0 0 {name=p45 lab=SRCB[3:0]}
C {devices/lab_pin.sym} 320 -70 0 0 {name=p46 lab=VSS}
C {devices/lab_pin.sym} 320 -100 0 0 {name=p47 lab=VSS}

T {sink reference: 6 units copied from PGV, or from PGF when SLOPE_NEG is high} 400 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 0 {name=MRP W=6 L=12 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -470 0 0 {name=p48 lab=YRP}
C {devices/lab_pin.sym} 480 -500 0 0 {name=p49 lab=PGV}
C {devices/lab_pin.sym} 520 -530 0 0 {name=p50 lab=VIN}
C {devices/lab_pin.sym} 520 -500 0 0 {name=p51 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -500 0 0 {name=MRF W=6 L=12 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -470 0 0 {name=p52 lab=YRF}
C {devices/lab_pin.sym} 680 -500 0 0 {name=p53 lab=PGF}
C {devices/lab_pin.sym} 720 -530 0 0 {name=p54 lab=VIN}
C {devices/lab_pin.sym} 720 -500 0 0 {name=p55 lab=VIN}
T {nfet selects: RD sits near 0.17 to 0.47 V, too low for a pfet switch} 400 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MSWP W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 0 {name=p56 lab=RP}
C {devices/lab_pin.sym} 480 -400 0 0 {name=p57 lab=NEGB}
C {devices/lab_pin.sym} 520 -370 0 0 {name=p58 lab=RD}
C {devices/lab_pin.sym} 520 -400 0 0 {name=p59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=MSWF W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 0 {name=p60 lab=RF}
C {devices/lab_pin.sym} 680 -400 0 0 {name=p61 lab=SLOPE_NEG}
C {devices/lab_pin.sym} 720 -370 0 0 {name=p62 lab=RD}
C {devices/lab_pin.sym} 720 -400 0 0 {name=p63 lab=VSS}
T {reference, 6 sink units, drain held at FB by the amplifier below} 560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MREF W=14 L=14 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 0 {name=p64 lab=RD}
C {devices/lab_pin.sym} 580 -250 0 0 {name=p65 lab=NG}
C {devices/lab_pin.sym} 620 -220 0 0 {name=p66 lab=VSS}
C {devices/lab_pin.sym} 620 -250 0 0 {name=p67 lab=VSS}

T {sink gate switches: pass NG or hold at VSS} 400 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MGN[3:0] W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=p68 lab=NG}
C {devices/lab_pin.sym} 480 0 0 0 {name=p69 lab=SLOPE[3:0]}
C {devices/lab_pin.sym} 520 30 0 0 {name=p70 lab=GN[3:0]}
C {devices/lab_pin.sym} 520 0 0 0 {name=p71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MGD[3:0] W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=p72 lab=GN[3:0]}
C {devices/lab_pin.sym} 680 0 0 0 {name=p73 lab=SB[3:0]}
C {devices/lab_pin.sym} 720 30 0 0 {name=p74 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=p75 lab=VSS}
T {binary sinks, 15 unit devices of 196 um2, W/L 1 so they stay saturated at FB = 0.17 V} 860 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MSK[14:0] W=14 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=p76 lab=FB}
C {devices/lab_pin.sym} 880 0 0 0 {name=p77 lab=GN[3]*8,GN[2]*4,GN[1]*2,GN[0]}
C {devices/lab_pin.sym} 920 30 0 0 {name=p78 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=p79 lab=VSS}

T {source gate switches: pass PGV or hold at VIN} 400 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MGSN[3:0] W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=p80 lab=PGV}
C {devices/lab_pin.sym} 480 200 0 0 {name=p81 lab=SRC[3:0]}
C {devices/lab_pin.sym} 520 230 0 0 {name=p82 lab=GP[3:0]}
C {devices/lab_pin.sym} 520 200 0 0 {name=p83 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MGSP[3:0] W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=p84 lab=PGV}
C {devices/lab_pin.sym} 580 200 0 0 {name=p85 lab=SRCB[3:0]}
C {devices/lab_pin.sym} 620 170 0 0 {name=p86 lab=GP[3:0]}
C {devices/lab_pin.sym} 620 200 0 0 {name=p87 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MGU[3:0] W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 0 {name=p88 lab=GP[3:0]}
C {devices/lab_pin.sym} 680 200 0 0 {name=p89 lab=SRC[3:0]}
C {devices/lab_pin.sym} 720 170 0 0 {name=p90 lab=VIN}
C {devices/lab_pin.sym} 720 200 0 0 {name=p91 lab=VIN}
T {binary PTAT sources, 15 units like M0 in v2i} 860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MSC[14:0] W=6 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=p92 lab=YS[3]*8,YS[2]*4,YS[1]*2,YS[0]}
C {devices/lab_pin.sym} 880 200 0 0 {name=p93 lab=GP[3]*8,GP[2]*4,GP[1]*2,GP[0]}
C {devices/lab_pin.sym} 920 170 0 0 {name=p94 lab=VIN}
C {devices/lab_pin.sym} 920 200 0 0 {name=p95 lab=VIN}
T {reference cascodes} 800 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -560 0 0 {name=MKRP W=36 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 0 {name=q1 lab=RP}
C {devices/lab_pin.sym} 880 -560 0 0 {name=q2 lab=PCV}
C {devices/lab_pin.sym} 920 -590 0 0 {name=q3 lab=YRP}
C {devices/lab_pin.sym} 920 -560 0 0 {name=q4 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -560 0 0 {name=MKRF W=36 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 0 {name=q5 lab=RF}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=q6 lab=PCF}
C {devices/lab_pin.sym} 1120 -590 0 0 {name=q7 lab=YRF}
C {devices/lab_pin.sym} 1120 -560 0 0 {name=q8 lab=VIN}
T {source cascodes, one a bit, W scaled with the bit} 1060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 300 0 0 {name=MKS3 W=48 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 0 {name=q9 lab=FB}
C {devices/lab_pin.sym} 1080 300 0 0 {name=q10 lab=PCV}
C {devices/lab_pin.sym} 1120 270 0 0 {name=q11 lab=YS[3]}
C {devices/lab_pin.sym} 1120 300 0 0 {name=q12 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 300 0 0 {name=MKS2 W=24 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 330 0 0 {name=q13 lab=FB}
C {devices/lab_pin.sym} 1230 300 0 0 {name=q14 lab=PCV}
C {devices/lab_pin.sym} 1270 270 0 0 {name=q15 lab=YS[2]}
C {devices/lab_pin.sym} 1270 300 0 0 {name=q16 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=MKS1 W=12 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 0 {name=q17 lab=FB}
C {devices/lab_pin.sym} 1380 300 0 0 {name=q18 lab=PCV}
C {devices/lab_pin.sym} 1420 270 0 0 {name=q19 lab=YS[1]}
C {devices/lab_pin.sym} 1420 300 0 0 {name=q20 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 300 0 0 {name=MKS0 W=6 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1570 330 0 0 {name=q21 lab=FB}
C {devices/lab_pin.sym} 1530 300 0 0 {name=q22 lab=PCV}
C {devices/lab_pin.sym} 1570 270 0 0 {name=q23 lab=YS[0]}
C {devices/lab_pin.sym} 1570 300 0 0 {name=q24 lab=VIN}
T {drain amplifier: holds RD at VSET, where the loop holds FB, so the reference and the sinks see the same Vds. It senses VSET and not FB to keep it out of the regulator's loop.} 1000 -440 0 0 0.2 0.2 {}
T {tail, one PTAT unit} 1060 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -320 0 0 {name=MAT W=6 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -290 0 0 {name=q25 lab=ATAIL}
C {devices/lab_pin.sym} 1080 -320 0 0 {name=q26 lab=PGV}
C {devices/lab_pin.sym} 1120 -350 0 0 {name=q27 lab=VIN}
C {devices/lab_pin.sym} 1120 -320 0 0 {name=q28 lab=VIN}
T {pair Vsg of 0.7 to 1 V lifts ATAIL clear of the load's Vgs at VSET = 0.17 V} 1060 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MA1 W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=q29 lab=AD1}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=q30 lab=SENSE}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=q31 lab=ATAIL}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=q32 lab=ATAIL}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MA2 W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=q33 lab=NG}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=q34 lab=VSET}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=q35 lab=ATAIL}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=q36 lab=ATAIL}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -80 0 0 {name=MAN3 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -110 0 0 {name=q37 lab=AD1}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=q38 lab=AD1}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=q39 lab=VSS}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=q40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -80 0 0 {name=MAN4 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -110 0 0 {name=q41 lab=NG}
C {devices/lab_pin.sym} 1280 -80 0 0 {name=q42 lab=AD1}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=q43 lab=VSS}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=q44 lab=VSS}
T {Miller cap across the reference: RD is a high-impedance node too} 1400 -140 0 0 0.2 0.2 {}
T {45 by 45 um: 30 by 30 left the amplifier 40 degrees at ff_hot} 1520 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -80 0 0 {name=CC W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -110 0 0 {name=q45 lab=NG}
C {devices/lab_pin.sym} 1500 -50 0 0 {name=q46 lab=RD}
T {0 V, loop break for the stability bench} 1720 -144 0 0 0.2 0.2 {}
C {devices/vsource.sym} 1700 -80 0 0 {name=Vloop value=0}
C {devices/lab_pin.sym} 1700 -110 0 0 {name=q47 lab=SENSE}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=q48 lab=RD}
