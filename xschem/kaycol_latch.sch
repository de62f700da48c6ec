v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -600 0 0 {name=p6 lab=Q}
C {opin.sym} -400 -560 0 0 {name=p7 lab=QB}
T {StrongARM latch, NMOS input, with a NAND set-reset latch that holds the decision} -400 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTAIL L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l8 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 630 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 600 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {tail switch, wider than the pair so TAIL falls within the clock edge} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 450 0 0 {name=MINP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 420 0 0 {name=l12 sig_type=std_logic lab=DP}
C {lab_pin.sym} -180 480 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -220 450 0 0 {name=l14 sig_type=std_logic lab=GP}
C {lab_pin.sym} -180 450 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {minimum gate area for low kickback, and its offset is divided by the op-amp gain in calibration} -140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MINN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l16 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 480 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 450 0 0 {name=l18 sig_type=std_logic lab=GN}
C {lab_pin.sym} 220 450 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {minimum gate area for low kickback, and its offset is divided by the op-amp gain in calibration} 260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=MNXP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l20 sig_type=std_logic lab=XP}
C {lab_pin.sym} -180 330 0 0 {name=l21 sig_type=std_logic lab=DP}
C {lab_pin.sym} -220 300 0 0 {name=l22 sig_type=std_logic lab=XN}
C {lab_pin.sym} -180 300 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {minimum, light regeneration nodes for speed and power} -140 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNXN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l24 sig_type=std_logic lab=XN}
C {lab_pin.sym} 220 330 0 0 {name=l25 sig_type=std_logic lab=DN}
C {lab_pin.sym} 180 300 0 0 {name=l26 sig_type=std_logic lab=XP}
C {lab_pin.sym} 220 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {minimum, light regeneration nodes for speed and power} 260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 150 0 0 {name=MPXP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 180 0 0 {name=l28 sig_type=std_logic lab=XP}
C {lab_pin.sym} -180 120 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 150 0 0 {name=l30 sig_type=std_logic lab=XN}
C {lab_pin.sym} -180 150 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {minimum, holds the decision while CLK is high} -140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MPXN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 180 0 0 {name=l32 sig_type=std_logic lab=XN}
C {lab_pin.sym} 220 120 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 150 0 0 {name=l34 sig_type=std_logic lab=XP}
C {lab_pin.sym} 220 150 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {minimum, holds the decision while CLK is high} 260 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 150 0 0 {name=MRXP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 180 0 0 {name=l36 sig_type=std_logic lab=XP}
C {lab_pin.sym} -580 120 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 150 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -580 150 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {minimum, resets XP and XN within a few ns, light CLK load} -540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MRXN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 180 0 0 {name=l40 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 120 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 150 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 150 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {minimum, resets XP and XN within a few ns, light CLK load} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 400 0 0 {name=MRDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 430 0 0 {name=l44 sig_type=std_logic lab=DP}
C {lab_pin.sym} -580 370 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 400 0 0 {name=l46 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -580 400 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {minimum, resets DP and DN so no charge of the last decision is kept} -540 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MRDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l48 sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 370 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l50 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 400 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {minimum, resets DP and DN so no charge of the last decision is kept} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MPIXP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 180 0 0 {name=l52 sig_type=std_logic lab=XPI}
C {lab_pin.sym} 1020 120 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 150 0 0 {name=l54 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1020 150 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {minimum, equal load on XP and XN whatever the latch state} 1060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 350 0 0 {name=MNIXP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 320 0 0 {name=l56 sig_type=std_logic lab=XPI}
C {lab_pin.sym} 1020 380 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 350 0 0 {name=l58 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1020 350 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {minimum, equal load on XP and XN whatever the latch state} 1060 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 150 0 0 {name=MPOXP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 180 0 0 {name=l60 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1320 120 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 150 0 0 {name=l62 sig_type=std_logic lab=XPI}
C {lab_pin.sym} 1320 150 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {minimum, equal load on XP and XN whatever the latch state} 1360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=MNOXP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 320 0 0 {name=l64 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1320 380 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 350 0 0 {name=l66 sig_type=std_logic lab=XPI}
C {lab_pin.sym} 1320 350 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {minimum, equal load on XP and XN whatever the latch state} 1360 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPIXN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l68 sig_type=std_logic lab=XNI}
C {lab_pin.sym} 1020 770 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l70 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1020 800 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {minimum, equal load on XP and XN whatever the latch state} 1060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MNIXN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l72 sig_type=std_logic lab=XNI}
C {lab_pin.sym} 1020 1030 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l74 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1020 1000 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {minimum, equal load on XP and XN whatever the latch state} 1060 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MPOXN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=l76 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1320 770 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 800 0 0 {name=l78 sig_type=std_logic lab=XNI}
C {lab_pin.sym} 1320 800 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {minimum, equal load on XP and XN whatever the latch state} 1360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MNOXN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l80 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1320 1030 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1000 0 0 {name=l82 sig_type=std_logic lab=XNI}
C {lab_pin.sym} 1320 1000 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {minimum, equal load on XP and XN whatever the latch state} 1360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 150 0 0 {name=MPAQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 180 0 0 {name=l84 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 120 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 150 0 0 {name=l86 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1820 150 0 0 {name=l87 sig_type=std_logic lab=VDD}
T {minimum, drives one logic input} 1860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 150 0 0 {name=MPBQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 180 0 0 {name=l88 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 120 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 150 0 0 {name=l90 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2120 150 0 0 {name=l91 sig_type=std_logic lab=VDD}
T {minimum, drives one logic input} 2160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MNAQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l92 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 430 0 0 {name=l93 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 1780 400 0 0 {name=l94 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1820 400 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {minimum, drives one logic input} 1860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNBQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l96 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 1820 630 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 600 0 0 {name=l98 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 600 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {minimum, drives one logic input} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 150 0 0 {name=MPAQB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 180 0 0 {name=l100 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 120 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 150 0 0 {name=l102 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2420 150 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {minimum, drives one logic input} 2460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 150 0 0 {name=MPBQB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 180 0 0 {name=l104 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2720 120 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 150 0 0 {name=l106 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2720 150 0 0 {name=l107 sig_type=std_logic lab=VDD}
T {minimum, drives one logic input} 2760 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MNAQB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l108 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 430 0 0 {name=l109 sig_type=std_logic lab=SQB}
C {lab_pin.sym} 2380 400 0 0 {name=l110 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2420 400 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {minimum, drives one logic input} 2460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MNBQB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l112 sig_type=std_logic lab=SQB}
C {lab_pin.sym} 2420 630 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 600 0 0 {name=l114 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 600 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {minimum, drives one logic input} 2460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1600 450 0 0 {name=RINP L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1600 420 0 0 {name=l116 sig_type=std_logic lab=INP}
C {lab_pin.sym} -1600 480 0 0 {name=l117 sig_type=std_logic lab=GP}
C {lab_pin.sym} -1620 450 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {about 10 kOhm, 1 ns with the gate capacitor, so kickback lands on the local capacitor on both sides} -1570 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1000 450 0 0 {name=RINN L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1000 420 0 0 {name=l119 sig_type=std_logic lab=INN}
C {lab_pin.sym} -1000 480 0 0 {name=l120 sig_type=std_logic lab=GN}
C {lab_pin.sym} -1020 450 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {about 10 kOhm, 1 ns with the gate capacitor, so kickback lands on the local capacitor on both sides} -970 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 650 0 0 {name=CGP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -1600 620 0 0 {name=l122 sig_type=std_logic lab=GP}
C {lab_pin.sym} -1600 680 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {about 100 fF, 0.3 fC of kickback moves both gates alike by about 3 mV} -1570 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 650 0 0 {name=CGN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -1000 620 0 0 {name=l124 sig_type=std_logic lab=GN}
C {lab_pin.sym} -1000 680 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {about 100 fF, 0.3 fC of kickback moves both gates alike by about 3 mV} -970 630 0 0 0.2 0.2 {}
