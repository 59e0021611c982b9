v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT voltage: cascoded unit copy of the core current into R_PT} -200 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -540 0 0 {name=l1 lab=VIN}
C {devices/iopin.sym} -200 -510 0 0 {name=l2 lab=VSS}
C {devices/iopin.sym} -200 -480 0 0 {name=l3 lab=PG}
C {devices/iopin.sym} -200 -450 0 0 {name=l4 lab=PC}
C {devices/iopin.sym} -200 -420 0 0 {name=l5 lab=VPTAT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP W=80 L=10 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l7 lab=PG}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l8 lab=VIN}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l9 lab=VIN}
T {core unit} 40 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MC W=20 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l10 lab=VPTAT}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l11 lab=PC}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l12 lab=D}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l13 lab=VIN}
T {core cascode} 40 -114 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 50 0 0 {name=RPT[91:0]
W=1
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 20 0 0 {name=l14 lab=VPTAT,N[90:0]}
C {devices/lab_pin.sym} 20 80 0 0 {name=l15 lab=N[90:0],VSS}
C {devices/lab_pin.sym} 0 50 0 0 {name=l16 lab=VSS}
T {R_PT, 92 units, 0.99 V at 27 C} 50 86 0 0 0.2 0.2 {}
