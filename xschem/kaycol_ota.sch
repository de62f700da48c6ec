v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KAYCOL two-stage Miller op-amp with tracking nulling device} -420 -330 0 0 0.4 0.4 {}
T {W=24 L=1: 11 uA tail, twelve 2 um fingers of the VBP family} -330 -250 0 0 0.2 0.2 {}
T {W=60 L=0.5: weak inversion, gm/I 17 at 5.6 uA, well tied to TAIL} -400 -20 0 0 0.2 0.2 {}
T {M2 matches M1} 40 -20 0 0 0.2 0.2 {}
T {W/L=8: I1 less the DAC share, Eq. 1 with M7} -400 140 0 0 0.2 0.2 {}
T {M4 matches M3} 40 140 0 0 0.2 0.2 {}
T {W=120 L=1: 57 uA, 0.27 V Vsd at ss and OUT = 1.35 V} 360 -250 0 0 0.2 0.2 {}
T {W/L=96, 12x M4 (Eq. 1), L=0.75 for gain at OUT = 0.35 V} 360 120 0 0 0.2 0.2 {}
T {W=14 L=0.5 triode on VBC: Rz about 15/gm7 at every corner, zero near the unity-gain frequency} 360 -20 0 0 0.2 0.2 {}
T {17x17 um, 0.6 pF: 54 deg of reset-phase margin at ff, -40 C with the layout, bottom plate on NZ} 360 -120 0 0 0.2 0.2 {}
N 20 -170 20 -130 {lab=TAIL}
N -100 -130 20 -130 {lab=TAIL}
N 20 -130 140 -130 {lab=TAIL}
N -100 -90 -100 -130 {lab=TAIL}
N 140 -90 140 -130 {lab=TAIL}
N -100 -30 -100 20 {lab=TRB}
N -100 20 -100 50 {lab=TRB}
N -60 80 -60 20 {lab=TRB}
N -60 20 -100 20 {lab=TRB}
N -60 80 100 80 {lab=TRB}
N 140 -30 140 20 {lab=TRA}
N 140 20 140 50 {lab=TRA}
N 140 20 240 20 {lab=TRA}
N 240 20 300 20 {lab=TRA}
N 300 20 300 80 {lab=TRA}
N 240 0 240 20 {lab=TRA}
N 240 -60 240 -100 {lab=NZ}
N 240 -100 290 -100 {lab=NZ}
N 290 -160 340 -160 {lab=OUT}
N 340 -170 340 -160 {lab=OUT}
N 340 -160 340 -60 {lab=OUT}
N 340 -60 340 50 {lab=OUT}
N 340 -60 480 -60 {lab=OUT}
C {iopin.sym} -380 -280 0 1 {name=p0 lab=VDD}
C {iopin.sym} -380 -260 0 1 {name=p1 lab=VSS}
C {ipin.sym} -380 -240 0 0 {name=p2 lab=INP}
C {ipin.sym} -380 -220 0 0 {name=p3 lab=INN}
C {opin.sym} 480 -60 0 0 {name=p4 lab=OUT}
C {ipin.sym} -380 -200 0 0 {name=p5 lab=VBP}
C {ipin.sym} -380 -180 0 0 {name=p6 lab=VBC}
C {iopin.sym} -380 -160 0 1 {name=p7 lab=TRA}
C {iopin.sym} -380 -140 0 1 {name=p8 lab=TRB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M5 L=1 W=24 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -130 0 1 {name=l22 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} -120 -60 0 0 {name=M1 L=0.5 W=60 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -60 0 0 {name=l4 lab=INN}
C {lab_pin.sym} -100 -60 0 1 {name=l5 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 160 -60 0 1 {name=M2 L=0.5 W=60 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -60 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 140 -60 0 0 {name=l7 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} -80 80 0 1 {name=M3 L=0.75 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 110 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} -100 80 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 80 0 0 {name=M4 L=0.75 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 110 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 140 80 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -100 20 0 0 {name=l12 lab=TRB}
C {lab_pin.sym} 140 20 0 0 {name=l13 lab=TRA}
C {sky130_fd_pr/pfet_01v8.sym} 320 -200 0 0 {name=M6 L=1 W=120 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -200 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 340 -230 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 340 -200 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 80 0 0 {name=M7 L=0.75 W=72 nf=18 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 110 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 340 80 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -30 2 0 {name=M16 L=0.5 W=14 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l19 lab=VBC}
C {lab_pin.sym} 240 -30 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 240 -100 0 0 {name=l21 lab=NZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 290 -130 0 0 {name=CC W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
