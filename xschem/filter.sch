v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT filter: MOS resistor biased by a weak-inversion replica, with a timed start-up bypass} -200 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -540 0 0 {name=l1 lab=VIN}
C {devices/iopin.sym} -200 -510 0 0 {name=l2 lab=VSS}
C {devices/iopin.sym} -200 -480 0 0 {name=l3 lab=EN}
C {devices/iopin.sym} -200 -450 0 0 {name=l4 lab=PG}
C {devices/iopin.sym} -200 -420 0 0 {name=l5 lab=PC}
C {devices/iopin.sym} -200 -390 0 0 {name=l6 lab=VPTAT}
C {devices/iopin.sym} -200 -360 0 0 {name=l7 lab=VFILT}
T {core copies, a few nA each} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPB W=1 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l8 lab=NGF}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l9 lab=PG}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l10 lab=VIN}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l11 lab=VIN}
T {feeds the sink mirror} 40 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNF W=1 L=8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l12 lab=NGF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 lab=NGF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l15 lab=VSS}
T {4 units} 40 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MNS[2:0] W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l16 lab=K1,K2,VS}
C {devices/lab_pin.sym} 230 0 0 0 {name=l17 lab=NGF}
C {devices/lab_pin.sym} 270 30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 270 0 0 0 {name=l19 lab=VSS}
T {1 unit each, detector loads} 290 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNR[19:0] W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l20 lab=VGR,NS[18:0]}
C {devices/lab_pin.sym} 480 0 0 0 {name=l21 lab=NGF}
C {devices/lab_pin.sym} 520 30 0 0 {name=l22 lab=NS[18:0],VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l23 lab=VSS}
T {stack of 20, replica sink at 1/50 unit} 540 36 0 0 0.2 0.2 {}
T {MOS resistor: one unit against a replica of 48 parallel units} 700 -420 0 0 0.2 0.2 {}
T {A series chain of weak-inversion units collapses under gmin stepping and does not recover, so we use one unit and set its conductance with the replica current.} 700 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MR W=0.6 L=20 nf=1 mult=48 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l24 lab=VGR}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l25 lab=VGR}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l26 lab=VPTAT}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l27 lab=VPTAT}
T {replica, about 4 pA each} 740 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -300 0 0 {name=MF W=0.6 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -270 0 0 {name=l28 lab=VFILT}
C {devices/lab_pin.sym} 930 -300 0 0 {name=l29 lab=VGR}
C {devices/lab_pin.sym} 970 -330 0 0 {name=l30 lab=VPTAT}
C {devices/lab_pin.sym} 970 -300 0 0 {name=l31 lab=VPTAT}
T {about 6 Gohm, well on VPTAT} 990 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 970 0 0 0 {name=CF[4:0] model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 970 -30 0 0 {name=l32 lab=VFILT}
C {devices/lab_pin.sym} 970 30 0 0 {name=l33 lab=VSS}
T {25 pF, 22 pF at the low cap corner} 1000 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MSW W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l34 lab=VFILT}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l35 lab=OPEN}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l36 lab=VPTAT}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l37 lab=VPTAT}
T {bypass} 1240 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=MSD W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l38 lab=VFILT}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l39 lab=OPENB}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l40 lab=VFILT}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l41 lab=VPTAT}
T {half-size dummy takes back the channel charge} 1240 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1470 0 0 0 {name=CVP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -30 0 0 {name=l42 lab=VPTAT}
C {devices/lab_pin.sym} 1470 30 0 0 {name=l43 lab=VSS}
T {2 pF, soaks up the switch edges} 1500 36 0 0 0.2 0.2 {}
T {Every junction on VFILT sits in a VPTAT well, so no diode leaks into the 6 Gohm node.} 1200 -460 0 0 0.2 0.2 {}
T {supply detectors} 1500 -420 0 0 0.2 0.2 {}
T {K2 trips about 0.5 V above VPTAT, nearly the same at ss and ff, because the follower and the pfet stack move together.} 1500 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MD1[1:0] W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l44 lab=K1,ND1}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l45 lab=NGF}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l46 lab=ND1,VIN}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l47 lab=VIN}
T {stack of 2} 1540 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -100 0 0 {name=MDF W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -130 0 0 {name=l48 lab=VIN}
C {devices/lab_pin.sym} 1730 -100 0 0 {name=l49 lab=VPTAT}
C {devices/lab_pin.sym} 1770 -70 0 0 {name=l50 lab=VS}
C {devices/lab_pin.sym} 1770 -100 0 0 {name=l51 lab=VSS}
T {follower} 1790 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -300 0 0 {name=MD2[1:0] W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -270 0 0 {name=l52 lab=K2,ND2}
C {devices/lab_pin.sym} 1730 -300 0 0 {name=l53 lab=VS}
C {devices/lab_pin.sym} 1770 -330 0 0 {name=l54 lab=ND2,VIN}
C {devices/lab_pin.sym} 1770 -300 0 0 {name=l55 lab=VIN}
T {stack of 2} 1790 -264 0 0 0.2 0.2 {}
T {timer} 2000 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MNA[2:0] W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l56 lab=RST}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l57 lab=K1,K2,EN}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l58 lab=VIN}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l59 lab=VIN}
T {minimum-size NAND} 2040 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MNB[2:0] W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l60 lab=RST,NA[1:0]}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l61 lab=K1,K2,EN}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l62 lab=NA[1:0],VSS}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -300 0 0 {name=MRI W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 -270 0 0 {name=l64 lab=RSTB}
C {devices/lab_pin.sym} 2230 -300 0 0 {name=l65 lab=RST}
C {devices/lab_pin.sym} 2270 -330 0 0 {name=l66 lab=VIN}
C {devices/lab_pin.sym} 2270 -300 0 0 {name=l67 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -100 0 0 {name=MRJ W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 -130 0 0 {name=l68 lab=RSTB}
C {devices/lab_pin.sym} 2230 -100 0 0 {name=l69 lab=RST}
C {devices/lab_pin.sym} 2270 -70 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2270 -100 0 0 {name=l71 lab=VSS}
T {inverter} 2290 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=MRS W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -270 0 0 {name=l72 lab=T}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l73 lab=RSTB}
C {devices/lab_pin.sym} 2520 -330 0 0 {name=l74 lab=VIN}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l75 lab=VIN}
T {resets T to VIN} 2540 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MTI W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l76 lab=T}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l77 lab=NGF}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l79 lab=VSS}
T {1 unit, discharges CT} 2540 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 150 0 0 {name=CT model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 120 0 0 {name=l80 lab=T}
C {devices/lab_pin.sym} 2520 180 0 0 {name=l81 lab=VIN}
T {1.2 pF to VIN, about 170 us at tt} 2550 186 0 0 0.2 0.2 {}
T {T runs down to VSS, where gmin stepping also pulls it, and the cap to VIN holds it high at power-up. We keep latches and hysteresis off T because each one puts a fold in the operating point.} 2250 -560 0 0 0.2 0.2 {}
T {starved edges, about 1 us, to keep charge off VFILT} 3000 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=MI2S W=1 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -270 0 0 {name=l82 lab=SO}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l83 lab=PG}
C {devices/lab_pin.sym} 3020 -330 0 0 {name=l84 lab=VIN}
C {devices/lab_pin.sym} 3020 -300 0 0 {name=l85 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -150 0 0 {name=MI2P W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -120 0 0 {name=l86 lab=OPEN}
C {devices/lab_pin.sym} 2980 -150 0 0 {name=l87 lab=T}
C {devices/lab_pin.sym} 3020 -180 0 0 {name=l88 lab=SO}
C {devices/lab_pin.sym} 3020 -150 0 0 {name=l89 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MI2N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l90 lab=OPEN}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l91 lab=T}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -150 0 0 {name=MI3P W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 -120 0 0 {name=l94 lab=OPENB}
C {devices/lab_pin.sym} 3230 -150 0 0 {name=l95 lab=OPEN}
C {devices/lab_pin.sym} 3270 -180 0 0 {name=l96 lab=VIN}
C {devices/lab_pin.sym} 3270 -150 0 0 {name=l97 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 3250 0 0 0 {name=MI3N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 -30 0 0 {name=l98 lab=OPENB}
C {devices/lab_pin.sym} 3230 0 0 0 {name=l99 lab=OPEN}
C {devices/lab_pin.sym} 3270 30 0 0 {name=l100 lab=SB}
C {devices/lab_pin.sym} 3270 0 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3250 150 0 0 {name=MI3S W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 120 0 0 {name=l102 lab=SB}
C {devices/lab_pin.sym} 3230 150 0 0 {name=l103 lab=NGF}
C {devices/lab_pin.sym} 3270 180 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 3270 150 0 0 {name=l105 lab=VSS}
