v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT core: 1:8 pnp cell, emitters forced equal by an lvt amplifier driving a cascode pfet mirror} -200 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -540 0 0 {name=l1 lab=VIN}
C {devices/iopin.sym} -200 -510 0 0 {name=l2 lab=VSS}
C {devices/iopin.sym} -200 -480 0 0 {name=l3 lab=EN}
C {devices/iopin.sym} -200 -450 0 0 {name=l4 lab=PG}
C {devices/iopin.sym} -200 -420 0 0 {name=l5 lab=PC}
C {devices/iopin.sym} -200 -390 0 0 {name=l125 lab=AMP_OUT}
T {AMP_OUT joins PG in the level above, where the stability bench breaks the loop} -180 -380 0 0 0.15 0.15 {}
T {core mirror} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 W=80 L=10 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l6 lab=DA}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l7 lab=PG}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l8 lab=VIN}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l9 lab=VIN}
T {unit, 800 um2 for the copies' matching} 40 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -300 0 0 {name=MP2 W=80 L=10 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -270 0 0 {name=l10 lab=DB}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l11 lab=PG}
C {devices/lab_pin.sym} 270 -330 0 0 {name=l12 lab=VIN}
C {devices/lab_pin.sym} 270 -300 0 0 {name=l13 lab=VIN}
T {unit} 290 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MC1 W=20 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l15 lab=PC}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l16 lab=DA}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l17 lab=VIN}
T {cascode, weak inversion} 40 -114 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -150 0 0 {name=MC2 W=20 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -120 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l19 lab=PC}
C {devices/lab_pin.sym} 270 -180 0 0 {name=l20 lab=DB}
C {devices/lab_pin.sym} 270 -150 0 0 {name=l21 lab=VIN}
T {delta-VBE cell} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 200 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} -20 200 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 230 0 0 {name=l24 lab=VSS}
T {1 unit, centre of the array} 40 236 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 270 100 0 0 {name=RP[4:0]
W=1
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 270 70 0 0 {name=l25 lab=B,NP[3:0]}
C {devices/lab_pin.sym} 270 130 0 0 {name=l26 lab=NP[3:0],E2}
C {devices/lab_pin.sym} 250 100 0 0 {name=l27 lab=VSS}
T {R_P, 5 units} 300 136 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 250 300 0 0 {name=Q2[7:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 270 270 0 0 {name=l28 lab=E2}
C {devices/lab_pin.sym} 230 300 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 270 330 0 0 {name=l30 lab=VSS}
T {8 units around Q1} 290 336 0 0 0.2 0.2 {}
T {emitter amplifier, load at the mirror's current density} 700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=ML1 W=40 L=10 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l31 lab=PD}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l32 lab=PD}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l33 lab=VIN}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l34 lab=VIN}
T {half unit} 740 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -300 0 0 {name=ML2 W=40 L=10 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -270 0 0 {name=l35 lab=AMP_OUT}
C {devices/lab_pin.sym} 930 -300 0 0 {name=l36 lab=PD}
C {devices/lab_pin.sym} 970 -330 0 0 {name=l37 lab=VIN}
C {devices/lab_pin.sym} 970 -300 0 0 {name=l38 lab=VIN}
T {half unit} 990 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -100 0 0 {name=MN1 W=50 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l39 lab=PD}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l40 lab=B}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l42 lab=VSS}
T {1000 um2 for offset} 740 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 -100 0 0 {name=MN2 W=50 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 -130 0 0 {name=l43 lab=AMP_OUT}
C {devices/lab_pin.sym} 930 -100 0 0 {name=l44 lab=A}
C {devices/lab_pin.sym} 970 -70 0 0 {name=l45 lab=TAIL}
C {devices/lab_pin.sym} 970 -100 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 825 100 0 0 {name=MT W=32 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 845 70 0 0 {name=l47 lab=TAIL}
C {devices/lab_pin.sym} 805 100 0 0 {name=l48 lab=NB}
C {devices/lab_pin.sym} 845 130 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 845 100 0 0 {name=l50 lab=VSS}
T {tail, 4x NB} 865 136 0 0 0.2 0.2 {}
T {tail and cascode bias, quarter current} 1300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MPN W=20 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l51 lab=NB}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l52 lab=PG}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l53 lab=VIN}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l54 lab=VIN}
T {quarter unit} 1340 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNB W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l55 lab=NB}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l56 lab=NB}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -300 0 0 {name=MPB W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -270 0 0 {name=l59 lab=PCM}
C {devices/lab_pin.sym} 1530 -300 0 0 {name=l60 lab=PC}
C {devices/lab_pin.sym} 1570 -330 0 0 {name=l61 lab=VIN}
C {devices/lab_pin.sym} 1570 -300 0 0 {name=l62 lab=VIN}
T {triode, sets the mirror Vsd} 1590 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -150 0 0 {name=MPY W=5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -120 0 0 {name=l63 lab=PC}
C {devices/lab_pin.sym} 1530 -150 0 0 {name=l64 lab=PC}
C {devices/lab_pin.sym} 1570 -180 0 0 {name=l65 lab=PCM}
C {devices/lab_pin.sym} 1570 -150 0 0 {name=l66 lab=VIN}
T {quarter cascode} 1590 -114 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 0 0 0 {name=MNC W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -30 0 0 {name=l67 lab=PC}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l68 lab=NB}
C {devices/lab_pin.sym} 1570 30 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1570 0 0 0 {name=l70 lab=VSS}
T {start-up, latched off once the core carries current} 1900 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MSC W=40 L=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l71 lab=RUN}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l72 lab=PG}
C {devices/lab_pin.sym} 1920 -330 0 0 {name=l73 lab=VIN}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l74 lab=VIN}
T {half unit copy} 1940 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -150 0 0 {name=MSW W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -180 0 0 {name=l75 lab=RUN}
C {devices/lab_pin.sym} 1880 -150 0 0 {name=l76 lab=RUNB}
C {devices/lab_pin.sym} 1920 -120 0 0 {name=l77 lab=SK}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l78 lab=VSS}
T {switch, wide so MSK sets the current} 1940 -114 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MSK W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l79 lab=SK}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l80 lab=NB}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l82 lab=VSS}
T {half the bias diode} 1940 36 0 0 0.2 0.2 {}
T {RUN rises once the half-unit copy outruns MSK, which carries half of NB, so injection stops only when the core itself carries several times the injected current.} 1900 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=MSR W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 120 0 0 {name=l83 lab=RUN}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l84 lab=ENB}
C {devices/lab_pin.sym} 1920 180 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1920 150 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -300 0 0 {name=MRP W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 -270 0 0 {name=l87 lab=RUNB}
C {devices/lab_pin.sym} 2130 -300 0 0 {name=l88 lab=RUN}
C {devices/lab_pin.sym} 2170 -330 0 0 {name=l89 lab=VIN}
C {devices/lab_pin.sym} 2170 -300 0 0 {name=l90 lab=VIN}
T {minimum-size logic} 2190 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -150 0 0 {name=MRN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 -180 0 0 {name=l91 lab=RUNB}
C {devices/lab_pin.sym} 2130 -150 0 0 {name=l92 lab=RUN}
C {devices/lab_pin.sym} 2170 -120 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2170 -150 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MIE W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l95 lab=SI}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l96 lab=ENB}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l97 lab=VIN}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l98 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -150 0 0 {name=MIS[2:0] W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -120 0 0 {name=l99 lab=A,B,NB}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l100 lab=RUN}
C {devices/lab_pin.sym} 2420 -180 0 0 {name=l101 lab=SI}
C {devices/lab_pin.sym} 2420 -150 0 0 {name=l102 lab=VIN}
T {injectors, L 20: under 0.6 uA each at ff, 1.89 V, -20 C; at L 8 they outran the released core there and RUN never rose} 2440 -114 0 0 0.2 0.2 {}
T {We inject equally into both emitters and the tail bias, so the amplifier starts with the right sign and never slams the mirror off.} 2400 -560 0 0 0.2 0.2 {}
T {CR holds RUN low on a fast VIN edge, so the injectors always fire.} 1900 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 600 0 0 {name=CR model=cap_mim_m3_1 W=8 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 570 0 0 {name=l103 lab=RUN}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l104 lab=VSS}
T {EN low holds the core off} 2600 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MEP W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -270 0 0 {name=l105 lab=ENB}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l106 lab=EN}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l107 lab=VIN}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l108 lab=VIN}
T {minimum-size logic} 2640 -264 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -150 0 0 {name=MEN W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -180 0 0 {name=l109 lab=ENB}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l110 lab=EN}
C {devices/lab_pin.sym} 2620 -120 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2620 -150 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2850 -300 0 0 {name=MOG W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2870 -270 0 0 {name=l113 lab=PG}
C {devices/lab_pin.sym} 2830 -300 0 0 {name=l114 lab=EN}
C {devices/lab_pin.sym} 2870 -330 0 0 {name=l115 lab=VIN}
C {devices/lab_pin.sym} 2870 -300 0 0 {name=l116 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=MOC W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -270 0 0 {name=l117 lab=PC}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l118 lab=EN}
C {devices/lab_pin.sym} 3120 -330 0 0 {name=l119 lab=VIN}
C {devices/lab_pin.sym} 3120 -300 0 0 {name=l120 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2850 0 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2850 -30 0 0 {name=l121 lab=VIN}
C {devices/lab_pin.sym} 2850 30 0 0 {name=l122 lab=PG}
T {5 pF, with the mirror gates for phase margin} 2880 36 0 0 0.2 0.2 {}
