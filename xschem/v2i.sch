v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT voltage to current: VFILT forced across R_V by M0} -200 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -340 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -310 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -280 0 0 {name=p3 lab=VFILT}
C {devices/iopin.sym} -200 -250 0 0 {name=p4 lab=IB}
C {devices/iopin.sym} -200 -220 0 0 {name=p5 lab=PGV}
C {devices/iopin.sym} -200 -190 0 0 {name=p50 lab=PCV}
T {input pair, weak inversion; X on the diode side so a high X raises PGV} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN1 W=20 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=p6 lab=D1}
C {devices/lab_pin.sym} 80 0 0 0 {name=p7 lab=SENSE}
C {devices/lab_pin.sym} 120 30 0 0 {name=p8 lab=TAIL}
C {devices/lab_pin.sym} 120 0 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 W=20 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p10 lab=PGV}
C {devices/lab_pin.sym} 280 0 0 0 {name=p11 lab=VFILT}
C {devices/lab_pin.sym} 320 30 0 0 {name=p12 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 0 {name=p13 lab=VSS}
T {mirror load at two thirds of the unit current density, so D1 sits where PGV sits and the offset is small} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=MP1 W=4 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -170 0 0 {name=p14 lab=D1}
C {devices/lab_pin.sym} 80 -200 0 0 {name=p15 lab=D1}
C {devices/lab_pin.sym} 120 -230 0 0 {name=p16 lab=VIN}
C {devices/lab_pin.sym} 120 -200 0 0 {name=p17 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MP2 W=4 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 0 {name=p18 lab=PGV}
C {devices/lab_pin.sym} 280 -200 0 0 {name=p19 lab=D1}
C {devices/lab_pin.sym} 320 -230 0 0 {name=p20 lab=VIN}
C {devices/lab_pin.sym} 320 -200 0 0 {name=p21 lab=VIN}
T {tail 1:1 from IB, 1 uA} -40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=p22 lab=IB}
C {devices/lab_pin.sym} -20 200 0 0 {name=p23 lab=IB}
C {devices/lab_pin.sym} 20 230 0 0 {name=p24 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=p25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MT W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=p26 lab=TAIL}
C {devices/lab_pin.sym} 180 200 0 0 {name=p27 lab=IB}
C {devices/lab_pin.sym} 220 230 0 0 {name=p28 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=p29 lab=VSS}
T {3 DAC units in parallel, 2.25 uA at 27 C; lvt because a long pfet_01v8 needs 1.4 V of Vsg} 460 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M0 W=6 L=12 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -170 0 0 {name=p30 lab=Y0}
C {devices/lab_pin.sym} 480 -200 0 0 {name=p31 lab=PGV}
C {devices/lab_pin.sym} 520 -230 0 0 {name=p32 lab=VIN}
C {devices/lab_pin.sym} 520 -200 0 0 {name=p33 lab=VIN}
T {R_V, 89 units: 88 would do for an ideal pnp, whose delta VBE the kit model gives 1.2% high} 540 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=RV[88:0]
W=1
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 70 0 0 {name=p34 lab=X,NV[87:0]}
C {devices/lab_pin.sym} 500 130 0 0 {name=p35 lab=NV[87:0],VSS}
C {devices/lab_pin.sym} 480 100 0 0 {name=p36 lab=VSS}
T {dominant pole on PGV, and PGV follows VIN so the DAC sources reject ripple} 660 -300 0 0 0.2 0.2 {}
T {12 units: with 6 the loop had 34 to 37 degrees, the poles at X and the mirror sitting near its crossing} 740 -164 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=MC W=25 L=20 nf=1 mult=12 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -170 0 0 {name=p37 lab=VIN}
C {devices/lab_pin.sym} 680 -200 0 0 {name=p38 lab=PGV}
C {devices/lab_pin.sym} 720 -230 0 0 {name=p39 lab=VIN}
C {devices/lab_pin.sym} 720 -200 0 0 {name=p40 lab=VIN}
T {cascode, so M0 and every DAC copy see the same Vsd} 460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -60 0 0 {name=MK0 W=18 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=p51 lab=X}
C {devices/lab_pin.sym} 480 -60 0 0 {name=p52 lab=PCV}
C {devices/lab_pin.sym} 520 -90 0 0 {name=p53 lab=Y0}
C {devices/lab_pin.sym} 520 -60 0 0 {name=p54 lab=VIN}
T {cascode bias: a quarter of the unit W/L at 1 uA leaves about 0.3 V across the unit} 60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MCB W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=p55 lab=PCV}
C {devices/lab_pin.sym} 280 400 0 0 {name=p56 lab=IB}
C {devices/lab_pin.sym} 320 430 0 0 {name=p57 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=p58 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 400 0 0 {name=MPD W=2 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 430 0 0 {name=p59 lab=PCV}
C {devices/lab_pin.sym} 80 400 0 0 {name=p60 lab=PCV}
C {devices/lab_pin.sym} 120 370 0 0 {name=p61 lab=VIN}
C {devices/lab_pin.sym} 120 400 0 0 {name=p62 lab=VIN}
T {0 V, loop break for the stability bench} -80 -64 0 0 0.2 0.2 {}
C {devices/vsource.sym} -100 0 0 0 {name=Vloop value=0}
C {devices/lab_pin.sym} -100 -30 0 0 {name=p63 lab=SENSE}
C {devices/lab_pin.sym} -100 30 0 0 {name=p64 lab=X}
