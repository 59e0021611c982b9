v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias currents for the error amplifier and the two V-to-I OTAs, all copies of the core current} -200 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -540 0 0 {name=l1 lab=VIN}
C {devices/iopin.sym} -200 -510 0 0 {name=l2 lab=VSS}
C {devices/iopin.sym} -200 -480 0 0 {name=l3 lab=PG}
C {devices/iopin.sym} -200 -450 0 0 {name=l4 lab=PC}
C {devices/iopin.sym} -200 -420 0 0 {name=l5 lab=IBP_AMP}
C {devices/iopin.sym} -200 -390 0 0 {name=l6 lab=IBN_AMP}
C {devices/iopin.sym} -200 -360 0 0 {name=l7 lab=IB_V2I}
C {devices/iopin.sym} -200 -330 0 0 {name=l8 lab=IB_V2IF}
T {sources} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPA W=80 L=10 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l9 lab=DA}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 lab=PG}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l12 lab=VIN}
T {unit, 2.2 uA} 40 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MCA W=20 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l13 lab=IBN_AMP}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l14 lab=PC}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l15 lab=DA}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l16 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 250 -300 0 0 {name=MPV[1:0] W=40 L=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -270 0 0 {name=l17 lab=DV[1:0]}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l18 lab=PG}
C {devices/lab_pin.sym} 270 -330 0 0 {name=l19 lab=VIN}
C {devices/lab_pin.sym} 270 -300 0 0 {name=l20 lab=VIN}
T {half units, 1.1 uA} 290 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -150 0 0 {name=MCV[1:0] W=10 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -120 0 0 {name=l21 lab=IB_V2I,IB_V2IF}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l22 lab=PC}
C {devices/lab_pin.sym} 270 -180 0 0 {name=l23 lab=DV[1:0]}
C {devices/lab_pin.sym} 270 -150 0 0 {name=l24 lab=VIN}
T {sink} 600 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPN W=20 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l25 lab=DN}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l26 lab=PG}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l27 lab=VIN}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l28 lab=VIN}
T {quarter unit} 640 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MCN W=5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l29 lab=NG}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l30 lab=PC}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l31 lab=DN}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l32 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MND W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 0 {name=l33 lab=NG}
C {devices/lab_pin.sym} 580 50 0 0 {name=l34 lab=NG}
C {devices/lab_pin.sym} 620 80 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 620 50 0 0 {name=l36 lab=VSS}
T {weak inversion, 0.55 uA} 640 86 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 50 0 0 {name=MNO W=4 L=8 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 20 0 0 {name=l37 lab=IBP_AMP}
C {devices/lab_pin.sym} 830 50 0 0 {name=l38 lab=NG}
C {devices/lab_pin.sym} 870 80 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 870 50 0 0 {name=l40 lab=VSS}
T {4 units, 2.2 uA} 890 86 0 0 0.2 0.2 {}
