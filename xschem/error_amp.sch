v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier} 0 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -300 0 0 {name=io1 lab=VIN}
C {devices/iopin.sym} -200 -270 0 0 {name=io2 lab=VSS}
C {devices/iopin.sym} -200 -240 0 0 {name=io3 lab=INN}
C {devices/iopin.sym} -200 -210 0 0 {name=io4 lab=INP}
C {devices/iopin.sym} -200 -180 0 0 {name=io5 lab=GATE}
C {devices/iopin.sym} -200 -150 0 0 {name=io6 lab=VOUT}
C {devices/iopin.sym} -200 -120 0 0 {name=io7 lab=IBP}
C {devices/iopin.sym} -200 -90 0 0 {name=io8 lab=IBN}
C {devices/iopin.sym} -200 -60 0 0 {name=io9 lab=ISENSE}
T {bias inputs} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M0
L=1
W=20
nf=2
mult=2
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l10 lab=IBP}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l11 lab=IBP}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l12 lab=VIN}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l13 lab=VIN}
T {IBP diode, 1 uA a unit} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M48
L=10
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l14 lab=IBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 lab=IBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l17 lab=VSS}
T {IBN diode for the cascodes, L 10 keeps the sinks 40 mV clear at ss, -20 C} 60 -20 0 0 0.2 0.2 {}
T {load boost} 400 -300 0 0 0.3 0.3 {}
T {The tail and the sinks' reference take two parts from IBP and eight parts from the boost diode, both 2:1, so the branch currents stay in one ratio to the tail at every load.} 400 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M20
L=2
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l18 lab=ISENSE}
C {devices/lab_pin.sym} 380 200 0 0 {name=l19 lab=ISENSE}
C {devices/lab_pin.sym} 420 230 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l21 lab=VSS}
T {ISENSE diode} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MCQ
L=2
W=1
nf=1
mult=2
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l22 lab=Q}
C {devices/lab_pin.sym} 380 400 0 0 {name=l23 lab=ISENSE}
C {devices/lab_pin.sym} 420 430 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l25 lab=VSS}
T {two sense copies} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MTH
L=1
W=20
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l26 lab=Q}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l27 lab=IBP}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l28 lab=VIN}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l29 lab=VIN}
T {threshold, one IBP unit: boost from about 0.3 mA, above the no-load sense current} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MQ
L=1
W=20
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l30 lab=Q}
C {devices/lab_pin.sym} 380 0 0 0 {name=l31 lab=Q}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l32 lab=VIN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l33 lab=VIN}
T {boost diode, carries the excess} 460 -20 0 0 0.2 0.2 {}
T {0 V, loop break for the boost bench} 620 560 0 0 0.2 0.2 {}
C {devices/vsource.sym} 600 600 0 0 {name=Vloop value=0}
C {devices/lab_pin.sym} 600 570 0 0 {name=l34 lab=QG}
C {devices/lab_pin.sym} 600 630 0 0 {name=l35 lab=Q}
T {tail and input pair} 800 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M30
L=1
W=20
nf=2
mult=2
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l36 lab=TAIL}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l37 lab=IBP}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l38 lab=VIN}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l39 lab=VIN}
T {base tail, 2 uA} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M31
L=1
W=20
nf=2
mult=8
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l40 lab=TAIL}
C {devices/lab_pin.sym} 780 0 0 0 {name=l41 lab=QG}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l42 lab=VIN}
C {devices/lab_pin.sym} 820 0 0 1 {name=l43 lab=VIN}
T {boost tail, up to 70 uA at 3 mA} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M32
L=0.35
W=100
nf=5
mult=4
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l44 lab=F1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l45 lab=INP}
C {devices/lab_pin.sym} 820 170 0 1 {name=l46 lab=TAIL}
C {devices/lab_pin.sym} 820 200 0 1 {name=l47 lab=TAIL}
T {weak inversion, Vsg 0.97 V at ss, -20 C} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M33
L=0.35
W=100
nf=5
mult=4
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 1 {name=l48 lab=F2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l49 lab=INN}
C {devices/lab_pin.sym} 820 370 0 1 {name=l50 lab=TAIL}
C {devices/lab_pin.sym} 820 400 0 1 {name=l51 lab=TAIL}
T {folding sinks} 1200 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=M40
L=1
W=20
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l52 lab=NS}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l53 lab=IBP}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l54 lab=VIN}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l55 lab=VIN}
T {base reference} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M41
L=1
W=20
nf=2
mult=4
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l56 lab=NS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l57 lab=QG}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l58 lab=VIN}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l59 lab=VIN}
T {boost reference} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M42
L=16
W=32
nf=1
mult=4
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l60 lab=NS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l61 lab=NS}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M43
L=16
W=32
nf=1
mult=24
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l64 lab=F1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l65 lab=NS}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l67 lab=VSS}
T {six sinks a reference unit: 12 uA a unit at 3 mA keeps them saturated. W 32 L 16 for flicker noise} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M44
L=16
W=32
nf=1
mult=24
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l68 lab=F2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l69 lab=NS}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M45
L=0.25
W=40
nf=8
mult=4
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l72 lab=X1}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l73 lab=IBN}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l74 lab=F1}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l75 lab=VSS}
T {four units for 200 uA at 3 mA} 1660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M46
L=0.25
W=40
nf=8
mult=4
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l76 lab=GATE}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l77 lab=IBN}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l78 lab=F2}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l79 lab=VSS}
T {load mirror} 2000 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M50
L=4
W=40
nf=2
mult=10
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l80 lab=Y1}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l81 lab=X1}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l82 lab=VIN}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l83 lab=VIN}
T {pfet_01v8, as lvt left the cascode no room at ff, 85 C. Ten units a side for the offset, W 40 L 4 for flicker noise} 2060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M51
L=4
W=40
nf=2
mult=10
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l84 lab=Y2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l85 lab=X1}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l86 lab=VIN}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l87 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=M52
L=0.5
W=10
nf=2
mult=12
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l88 lab=X1}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l89 lab=VBP}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l90 lab=Y1}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l91 lab=VIN}
T {twelve units for 200 uA at 3 mA} 2060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M53
L=0.5
W=10
nf=2
mult=12
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l92 lab=GATE}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l93 lab=VBP}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l94 lab=Y2}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l95 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M54
L=4
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l96 lab=VBP}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l97 lab=VBP}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l98 lab=VIN}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l99 lab=VIN}
T {cascode bias} 2460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M55
L=16
W=32
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l100 lab=VBP}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l101 lab=NS}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l104 lab=VOUT}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l105 lab=F2}
T {Cc, 9.8 pF: keeps the crossing at 3 mA well under the X1 mirror and GATE poles} 2440 380 0 0 0.2 0.2 {}
