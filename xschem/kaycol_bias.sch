v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KAYCOL constant-gm bias with start-up and nulling replica} -420 -330 0 0 0.4 0.4 {}
T {start-up} -240 -280 0 0 0.3 0.3 {}
T {beta multiplier} -20 -280 0 0 0.3 0.3 {}
T {replica of the nulling device} 320 -280 0 0 0.3 0.3 {}
T {column load current} 680 -280 0 0 0.3 0.3 {}
T {three in series, L = 8 each: weak pull-up, under 0.5 uA} -420 -250 0 0 0.2 0.2 {}
T {W=1 L=1: holds NSU low once VBN is up} -420 120 0 0 0.2 0.2 {}
T {W=1 L=1: pulls VBP low until NSU falls} -100 120 0 0 0.2 0.2 {}
T {W=10 L=1: 4.6 uA, five 2 um fingers of the VBP family} -20 -250 0 0 0.2 0.2 {}
T {MB4 matches MB3} 260 -215 0 0 0.2 0.2 {}
T {K = 4 copies of MB1:
gm(MB1) = 1/Rb, Eq. 15} 50 -135 0 0 0.15 0.15 {}
T {W=2 L=2 reference diode} 250 -55 0 0 0.2 0.2 {}
T {about 18.5 kOhm: 4.6 uA at tt} 30 30 0 0 0.2 0.2 {}
T {W=4 L=1: 1.8 uA, Eq. 14 ratio with MR3} 460 -215 0 0 0.2 0.2 {}
T {W=8 L=0.5 LVT: replica of M16, keeps VBC under 1.4 V} 460 -95 0 0 0.2 0.2 {}
T {W=2.4 L=0.75: current density of M7, Eq. 14} 460 5 0 0 0.2 0.2 {}
T {W=4 L=1: two 2 um fingers, about 2 uA into the column load} 800 -215 0 0 0.2 0.2 {}
T {comparator current} 1040 -280 0 0 0.3 0.3 {}
T {W=4 L=1: same two fingers as MC1, about 1.8 uA into the comparator's diode} 1160 -215 0 0 0.2 0.2 {}
N 40 -200 160 -200 {lab=VBP}
N 40 -200 40 -140 {lab=VBP}
N 40 -140 0 -140 {lab=VBP}
N 0 -170 0 -140 {lab=VBP}
N 0 -140 0 -110 {lab=VBP}
N 200 -170 200 -140 {lab=VBN}
N 200 -140 200 -110 {lab=VBN}
N 160 -80 160 -140 {lab=VBN}
N 160 -140 200 -140 {lab=VBN}
N 40 -80 160 -80 {lab=VBN}
N -180 -170 -180 -150 {lab=NSUA}
N -180 -90 -180 -70 {lab=NSUB}
N -180 -10 -180 10 {lab=NSU}
N -180 10 -180 30 {lab=NSU}
N -180 10 -120 10 {lab=NSU}
N -120 10 -120 60 {lab=NSU}
N -120 60 -100 60 {lab=NSU}
N 380 -170 380 -140 {lab=VBC}
N 380 -140 380 -110 {lab=VBC}
N 340 -80 340 -140 {lab=VBC}
N 340 -140 380 -140 {lab=VBC}
N 380 -50 380 -30 {lab=NREP}
N 380 -30 380 -10 {lab=NREP}
N 340 20 340 -30 {lab=NREP}
N 340 -30 380 -30 {lab=NREP}
N 740 -170 740 -120 {lab=IBCOL}
N 1100 -170 1100 -120 {lab=IBCMP}
C {iopin.sym} -400 -300 0 1 {name=p0 lab=VDD}
C {iopin.sym} -400 -280 0 1 {name=p1 lab=VSS}
C {opin.sym} 0 -140 0 1 {name=p2 lab=VBP}
C {opin.sym} 380 -140 0 0 {name=p3 lab=VBC}
C {opin.sym} 740 -120 1 0 {name=p4 lab=IBCOL}
C {opin.sym} 1100 -120 1 0 {name=p5 lab=IBCMP}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=MS1A L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -180 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -180 -200 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 -120 0 0 {name=MS1B L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -120 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} -180 -120 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 -40 0 0 {name=MS1C L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -40 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -180 -40 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -180 -150 0 1 {name=l8 lab=NSUA}
C {lab_pin.sym} -180 -70 0 1 {name=l9 lab=NSUB}
C {lab_pin.sym} -180 10 0 0 {name=l10 lab=NSU}
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 60 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} -180 90 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -180 60 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -80 60 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 30 0 1 {name=l14 lab=VBP}
C {lab_pin.sym} -60 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -60 60 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 20 -200 0 1 {name=MB3 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 0 -200 0 0 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 180 -200 0 0 {name=MB4 L=1 W=10 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 200 -200 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 200 -140 0 1 {name=l21 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 20 -80 0 1 {name=MB2 L=2 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -80 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 180 -80 0 0 {name=MB1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 200 -80 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -20 0 0 {name=RB W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -50 0 1 {name=l25 lab=NRB}
C {lab_pin.sym} -20 -20 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 0 10 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 0 {name=MR1 L=1 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -200 0 0 {name=l28 lab=VBP}
C {lab_pin.sym} 380 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 380 -200 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -80 0 0 {name=MR2 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -80 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 20 0 0 {name=MR3 L=0.75 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 50 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 380 20 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 380 -30 0 1 {name=l34 lab=NREP}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=MC1 L=1 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -200 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 740 -230 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 740 -200 0 1 {name=l37 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -200 0 0 {name=MC2 L=1 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -200 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1100 -230 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1100 -200 0 1 {name=l40 lab=VDD}
