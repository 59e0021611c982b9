v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap selector, six levels of nfet switches with LEVEL[0] nearest the taps} -200 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -420 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -390 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -360 0 0 {name=p3 lab=T[63:0]}
C {devices/iopin.sym} -200 -330 0 0 {name=p4 lab=LEVEL[5:0]}
C {devices/iopin.sym} -200 -300 0 0 {name=p5 lab=VSET}

T {code inverters} -200 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -180 0 0 {name=MPI[5:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -150 0 0 {name=p6 lab=LEVELB[5:0]}
C {devices/lab_pin.sym} -120 -180 0 0 {name=p7 lab=LEVEL[5:0]}
C {devices/lab_pin.sym} -80 -210 0 0 {name=p8 lab=VIN}
C {devices/lab_pin.sym} -80 -180 0 0 {name=p9 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} -100 -80 0 0 {name=MNI[5:0] W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -110 0 0 {name=p10 lab=LEVELB[5:0]}
C {devices/lab_pin.sym} -120 -80 0 0 {name=p11 lab=LEVEL[5:0]}
C {devices/lab_pin.sym} -80 -50 0 0 {name=p12 lab=VSS}
C {devices/lab_pin.sym} -80 -80 0 0 {name=p13 lab=VSS}

T {level 0, LEVEL[0]} 150 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MNO0[31:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -110 0 0 {name=p14 lab=STAGE1[31:0]}
C {devices/lab_pin.sym} 180 -80 0 0 {name=p15 lab=LEVEL[0]}
C {devices/lab_pin.sym} 220 -50 0 0 {name=p16 lab=T[63:0:2]}
C {devices/lab_pin.sym} 220 -80 0 0 {name=p17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -80 0 0 {name=MNE0[31:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -110 0 0 {name=p18 lab=STAGE1[31:0]}
C {devices/lab_pin.sym} 300 -80 0 0 {name=p19 lab=LEVELB[0]}
C {devices/lab_pin.sym} 340 -50 0 0 {name=p20 lab=T[62:0:2]}
C {devices/lab_pin.sym} 340 -80 0 0 {name=p21 lab=VSS}

T {level 1, LEVEL[1]} 450 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=MNO1[15:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -110 0 0 {name=p30 lab=STAGE2[15:0]}
C {devices/lab_pin.sym} 480 -80 0 0 {name=p31 lab=LEVEL[1]}
C {devices/lab_pin.sym} 520 -50 0 0 {name=p32 lab=STAGE1[31:0:2]}
C {devices/lab_pin.sym} 520 -80 0 0 {name=p33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -80 0 0 {name=MNE1[15:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -110 0 0 {name=p34 lab=STAGE2[15:0]}
C {devices/lab_pin.sym} 600 -80 0 0 {name=p35 lab=LEVELB[1]}
C {devices/lab_pin.sym} 640 -50 0 0 {name=p36 lab=STAGE1[30:0:2]}
C {devices/lab_pin.sym} 640 -80 0 0 {name=p37 lab=VSS}

T {level 2, LEVEL[2]} 750 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MNO2[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -110 0 0 {name=p46 lab=STAGE3[7:0]}
C {devices/lab_pin.sym} 780 -80 0 0 {name=p47 lab=LEVEL[2]}
C {devices/lab_pin.sym} 820 -50 0 0 {name=p48 lab=STAGE2[15:0:2]}
C {devices/lab_pin.sym} 820 -80 0 0 {name=p49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 -80 0 0 {name=MNE2[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -110 0 0 {name=p50 lab=STAGE3[7:0]}
C {devices/lab_pin.sym} 900 -80 0 0 {name=p51 lab=LEVELB[2]}
C {devices/lab_pin.sym} 940 -50 0 0 {name=p52 lab=STAGE2[14:0:2]}
C {devices/lab_pin.sym} 940 -80 0 0 {name=p53 lab=VSS}

T {level 3, LEVEL[3]} 1050 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -80 0 0 {name=MNO3[3:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -110 0 0 {name=p62 lab=STAGE4[3:0]}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=p63 lab=LEVEL[3]}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=p64 lab=STAGE3[7:0:2]}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=p65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -80 0 0 {name=MNE3[3:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -110 0 0 {name=p66 lab=STAGE4[3:0]}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=p67 lab=LEVELB[3]}
C {devices/lab_pin.sym} 1240 -50 0 0 {name=p68 lab=STAGE3[6:0:2]}
C {devices/lab_pin.sym} 1240 -80 0 0 {name=p69 lab=VSS}

T {level 4, LEVEL[4]} 1350 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -80 0 0 {name=MNO4[1:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=p78 lab=STAGE5[1:0]}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=p79 lab=LEVEL[4]}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=p80 lab=STAGE4[3:0:2]}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=p81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -80 0 0 {name=MNE4[1:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -110 0 0 {name=p82 lab=STAGE5[1:0]}
C {devices/lab_pin.sym} 1500 -80 0 0 {name=p83 lab=LEVELB[4]}
C {devices/lab_pin.sym} 1540 -50 0 0 {name=p84 lab=STAGE4[2:0:2]}
C {devices/lab_pin.sym} 1540 -80 0 0 {name=p85 lab=VSS}

T {level 5, LEVEL[5]} 1650 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -80 0 0 {name=MNO5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -110 0 0 {name=p94 lab=VSET}
C {devices/lab_pin.sym} 1680 -80 0 0 {name=p95 lab=LEVEL[5]}
C {devices/lab_pin.sym} 1720 -50 0 0 {name=p96 lab=STAGE5[1]}
C {devices/lab_pin.sym} 1720 -80 0 0 {name=p97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -80 0 0 {name=MNE5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -110 0 0 {name=p98 lab=VSET}
C {devices/lab_pin.sym} 1800 -80 0 0 {name=p99 lab=LEVELB[5]}
C {devices/lab_pin.sym} 1840 -50 0 0 {name=p100 lab=STAGE5[0]}
C {devices/lab_pin.sym} 1840 -80 0 0 {name=p101 lab=VSS}

T {nfets alone pass the taps (0.17 to 0.47 V), where a pfet would be off and only add leakage} 200 0 0 0 0.15 0.15 {}
T {small, the code is static} -100 -20 0 0 0.15 0.15 {}
