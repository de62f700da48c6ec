v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 90 0 0 {name=p4 lab=INN}
C {opin.sym} -400 120 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 150 0 0 {name=p6 lab=VBP}
C {ipin.sym} -400 180 0 0 {name=p7 lab=VBC}
C {iopin.sym} -400 210 0 0 {name=p8 lab=TRA}
C {iopin.sym} -400 240 0 0 {name=p9 lab=TRB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M5 L=1 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W=24 L=1: 11 uA, 2 um fingers of the VBP family} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 200 0 0 {name=M1 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 230 0 0 {name=l5 lab=TRB}
C {lab_pin.sym} -220 200 0 0 {name=l6 lab=INN}
C {lab_pin.sym} -180 170 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} -180 200 0 0 {name=l8 lab=TAIL}
T {W=60 L=0.5: gm/I 17 at 5.6 uA, well tied to TAIL} -140 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M2 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l9 lab=TRA}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 220 170 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=TAIL}
T {matches M1} 260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=M3 L=0.75 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l13 lab=TRB}
C {lab_pin.sym} -220 400 0 0 {name=l14 lab=TRB}
C {lab_pin.sym} -180 430 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -180 400 0 0 {name=l16 lab=VSS}
T {W/L=8: I1 less the DAC share, Eq. 1 with M7} -140 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M4 L=0.75 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l17 lab=TRA}
C {lab_pin.sym} 180 400 0 0 {name=l18 lab=TRB}
C {lab_pin.sym} 220 430 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l20 lab=VSS}
T {matches M3} 260 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M6 L=1 W=120 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VDD}
T {W=120 L=1: 57 uA, 0.27 V Vsd at ss and OUT=1.35 V} 660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7 L=0.75 W=72 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 580 400 0 0 {name=l26 lab=TRA}
C {lab_pin.sym} 620 430 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l28 lab=VSS}
T {W/L=96, 12x M4 (Eq. 1), L=0.75 for gain at OUT=0.35 V} 660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M16 L=0.5 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=TRA}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=VBC}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=NZ}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=VSS}
T {W=14 L=0.5 triode: Rc about 7x 1/gm7, zero near 1.5 UGF} 460 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CC W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l33 lab=NZ}
C {lab_pin.sym} 800 230 0 0 {name=l34 lab=OUT}
T {15x15 um, 0.46 pF: UGF over 25 MHz at every corner} 860 220 0 0 0.2 0.2 {}
C {capa.sym} 1000 200 0 0 {name=CWOUT m=1 value=10f}
C {lab_pin.sym} 1000 170 0 0 {name=l35 lab=OUT}
C {lab_pin.sym} 1000 230 0 0 {name=l36 lab=VSS}
T {estimated wire load} 1030 220 0 0 0.2 0.2 {}
C {capa.sym} 1000 400 0 0 {name=CWTRA m=1 value=5f}
C {lab_pin.sym} 1000 370 0 0 {name=l37 lab=TRA}
C {lab_pin.sym} 1000 430 0 0 {name=l38 lab=VSS}
T {estimated wire load} 1030 420 0 0 0.2 0.2 {}
