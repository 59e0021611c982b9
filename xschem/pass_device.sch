v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass device} 0 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -300 0 0 {name=io0 lab=VIN}
C {devices/iopin.sym} -200 -270 0 0 {name=io1 lab=VSS}
C {devices/iopin.sym} -200 -240 0 0 {name=io2 lab=EN}
C {devices/iopin.sym} -200 -210 0 0 {name=io3 lab=GATE}
C {devices/iopin.sym} -200 -180 0 0 {name=io4 lab=VOUT}
C {devices/iopin.sym} -200 -150 0 0 {name=io5 lab=ISENSE}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1
L=0.5
W=20
nf=4
mult=50
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VIN}
T {1000 um, 3.25 mA at GATE 0.44 V, ss, -20 C} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=ISENSE}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=GATE}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VIN}
T {1:1000 sense copy} 60 -20 0 0 0.2 0.2 {}
T {enable} 400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M3
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l9 lab=GATE}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 lab=VIN}
T {gate pull-up} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l13 lab=ENB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l15 lab=VIN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=VIN}
T {EN inverter} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M5
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l17 lab=ENB}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 420 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M6
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l21 lab=DIS}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 lab=ENB}
C {devices/lab_pin.sym} 420 430 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l24 lab=VSS}
T {output discharge} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R1[1:0]
W=1
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 370 0 1 {name=l25 lab=VOUT,DN}
C {devices/lab_pin.sym} 800 430 0 1 {name=l26 lab=DN,DIS}
C {devices/lab_pin.sym} 780 400 0 0 {name=l27 lab=VSS}
T {2 units, about 10 kohm} 840 380 0 0 0.2 0.2 {}
T {minimum load} 800 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 -150 0 0 {name=R2[25:0]
W=1
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l28 lab=VOUT,RN[24:0]}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l29 lab=RN[24:0],VSS}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l30 lab=VSS}
T {minimum load, 10 uA at 1.3 V} 840 -170 0 0 0.2 0.2 {}
T {gate capacitor} 800 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l31 lab=VIN}
C {devices/lab_pin.sym} 800 230 0 0 {name=l32 lab=GATE}
T {4 pF, PSRR and inner loop} 840 180 0 0 0.2 0.2 {}
