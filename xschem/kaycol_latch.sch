v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KAYCOL StrongARM latch with a NAND set-reset latch} -300 -340 0 0 0.4 0.4 {}
T {MINP, MINN: minimum pair, for low kickback; its offset is divided by the op-amp gain in calibration
MNXP, MNXN: minimum, light regeneration nodes for speed and power
MPXP, MPXN: minimum, hold the decision while CLK is high
MRXP, MRXN, MRDP, MRDN: minimum reset switches, light CLK load, no charge of the last decision kept
MTAIL, W=1: wider than the pair, so TAIL falls within the clock edge
RINP, RINN with CGP, CGN: about 10 kOhm and 100 fF (7x7 um), 1 ns, so kickback moves both gates alike by about 3 mV} -300 180 0 0 0.2 0.2 {}
T {minimum inverters: equal load on XP and XN whatever the latch state} 660 -280 0 0 0.2 0.2 {}
T {minimum NAND set-reset latch: holds the decision through the reset phase} 960 -280 0 0 0.2 0.2 {}
T {estimated wire loads} 1240 -20 0 0 0.2 0.2 {}
N 20 -170 20 -150 {lab=XP}
N 20 -150 20 -130 {lab=XP}
N -120 -150 20 -150 {lab=XP}
N 20 -70 20 -50 {lab=DP}
N 20 -50 20 -30 {lab=DP}
N -120 -50 20 -50 {lab=DP}
N 280 -170 280 -150 {lab=XN}
N 280 -150 280 -130 {lab=XN}
N 420 -150 280 -150 {lab=XN}
N 280 -70 280 -50 {lab=DN}
N 280 -50 280 -30 {lab=DN}
N 420 -50 280 -50 {lab=DN}
N 20 30 20 60 {lab=TAIL}
N 20 60 150 60 {lab=TAIL}
N 150 60 280 60 {lab=TAIL}
N 280 60 280 30 {lab=TAIL}
N -300 -60 -240 -60 {lab=INP}
N -240 0 -180 0 {lab=GP}
N -180 0 -20 0 {lab=GP}
N 600 -60 540 -60 {lab=INN}
N 540 0 480 0 {lab=GN}
N 480 0 320 0 {lab=GN}
N 680 -200 680 -150 {lab=XP}
N 680 -150 680 -100 {lab=XP}
N 660 -150 680 -150 {lab=XP}
N 720 -170 720 -150 {lab=XPI}
N 720 -150 720 -130 {lab=XPI}
N 720 -150 780 -150 {lab=XPI}
N 780 -200 780 -150 {lab=XPI}
N 780 -150 780 -100 {lab=XPI}
N 820 -170 820 -150 {lab=SETB}
N 820 -150 820 -130 {lab=SETB}
N 820 -150 860 -150 {lab=SETB}
N 680 50 680 100 {lab=XN}
N 680 100 680 150 {lab=XN}
N 660 100 680 100 {lab=XN}
N 720 80 720 100 {lab=XNI}
N 720 100 720 120 {lab=XNI}
N 720 100 780 100 {lab=XNI}
N 780 50 780 100 {lab=XNI}
N 780 100 780 150 {lab=XNI}
N 820 80 820 100 {lab=RSTB}
N 820 100 820 120 {lab=RSTB}
N 820 100 860 100 {lab=RSTB}
N 1020 -170 1020 -150 {lab=Q}
N 1020 -150 1020 -130 {lab=Q}
N 1020 -150 1120 -150 {lab=Q}
N 1120 -170 1120 -150 {lab=Q}
N 1120 -150 1200 -150 {lab=Q}
N 1020 -70 1020 -30 {lab=SQ}
N 1020 180 1020 200 {lab=QB}
N 1020 200 1020 220 {lab=QB}
N 1020 200 1120 200 {lab=QB}
N 1120 180 1120 200 {lab=QB}
N 1120 200 1200 200 {lab=QB}
N 1020 280 1020 320 {lab=SQB}
C {iopin.sym} -280 -300 0 1 {name=p0 lab=VDD}
C {iopin.sym} -280 -280 0 1 {name=p1 lab=VSS}
C {ipin.sym} -280 -260 0 0 {name=p2 lab=CLK}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=INP}
C {ipin.sym} 600 -60 0 1 {name=p4 lab=INN}
C {opin.sym} 1200 -150 0 0 {name=p5 lab=Q}
C {opin.sym} 1200 200 0 0 {name=p6 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPXP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=XN}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNXP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l4 lab=XN}
C {lab_pin.sym} 20 -100 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MINP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 1 {name=MPXN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -200 0 1 {name=l7 lab=XP}
C {lab_pin.sym} 280 -230 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 1 {name=MNXN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -100 0 1 {name=l10 lab=XP}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 1 {name=MINN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 130 90 0 0 {name=MTAIL L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 110 90 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 150 120 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 150 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 150 60 0 1 {name=l16 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} -140 -180 0 0 {name=MRXP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 -180 0 0 {name=l17 lab=CLK}
C {lab_pin.sym} -120 -210 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -120 -180 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -140 -80 0 0 {name=MRDP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 -80 0 0 {name=l20 lab=CLK}
C {lab_pin.sym} -120 -110 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -120 -80 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 -180 0 1 {name=MRXN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -180 0 1 {name=l23 lab=CLK}
C {lab_pin.sym} 420 -210 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 420 -180 0 0 {name=l25 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 -80 0 1 {name=MRDN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -80 0 1 {name=l26 lab=CLK}
C {lab_pin.sym} 420 -110 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 420 -80 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l29 lab=XP}
C {lab_pin.sym} 280 -150 0 0 {name=l30 lab=XN}
C {lab_pin.sym} 20 -50 0 1 {name=l31 lab=DP}
C {lab_pin.sym} 280 -50 0 0 {name=l32 lab=DN}
C {sky130_fd_pr/res_high_po_0p35.sym} -240 -30 0 0 {name=RINP L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -260 -30 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -180 30 0 0 {name=CGP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -180 60 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -180 0 0 0 {name=l35 lab=GP}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 -30 0 0 {name=RINN L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 30 0 0 {name=CGN W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 480 0 0 1 {name=l38 lab=GN}
C {lab_pin.sym} 660 -150 0 0 {name=l39 lab=XP}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPIXP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 720 -200 0 1 {name=l41 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MNIXP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 720 -100 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPOXP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 820 -200 0 1 {name=l45 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNOXP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 720 -150 0 1 {name=l48 lab=XPI}
C {lab_pin.sym} 860 -150 0 1 {name=l49 lab=SETB}
C {lab_pin.sym} 660 100 0 0 {name=l50 lab=XN}
C {sky130_fd_pr/pfet_01v8.sym} 700 50 0 0 {name=MPIXN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 20 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 720 50 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MNIXN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 180 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 720 150 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 50 0 0 {name=MPOXN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 820 50 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MNOXN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 180 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l59 lab=XNI}
C {lab_pin.sym} 860 100 0 1 {name=l60 lab=RSTB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPAQ L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l61 lab=SETB}
C {lab_pin.sym} 1020 -230 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MPBQ L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -200 0 0 {name=l64 lab=QB}
C {lab_pin.sym} 1120 -230 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1120 -200 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MNAQ L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l67 lab=SETB}
C {lab_pin.sym} 1020 -100 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNBQ L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l69 lab=QB}
C {lab_pin.sym} 1020 30 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 -30 0 1 {name=l72 lab=SQ}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MPAQB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l73 lab=RSTB}
C {lab_pin.sym} 1020 120 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1020 150 0 1 {name=l75 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=MPBQB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 150 0 0 {name=l76 lab=Q}
C {lab_pin.sym} 1120 120 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1120 150 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MNAQB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l79 lab=RSTB}
C {lab_pin.sym} 1020 250 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 350 0 0 {name=MNBQB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 350 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 1020 380 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1020 350 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1020 320 0 1 {name=l84 lab=SQB}
C {capa.sym} 1260 -50 0 0 {name=CWQ m=1 value=5f}
C {lab_pin.sym} 1260 -80 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 1260 -20 0 0 {name=l86 lab=VSS}
C {capa.sym} 1340 -50 0 0 {name=CWQB m=1 value=5f}
C {lab_pin.sym} 1340 -80 0 0 {name=l87 lab=QB}
C {lab_pin.sym} 1340 -20 0 0 {name=l88 lab=VSS}
