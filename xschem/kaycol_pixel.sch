v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KAYCOL 4T pixel} -340 -360 0 0 0.4 0.4 {}
T {hard reset to VDDPIX, L = 1 for low off leakage into FD at ff} -280 -290 0 0 0.2 0.2 {}
T {minimum size for low feedthrough onto FD} -280 -50 0 0 0.2 0.2 {}
T {W=4 L=1: gate area for low 1/f noise, small enough for the FD swing} 270 -190 0 0 0.2 0.2 {}
T {wide, so SEL stays in triode at the reset level} 270 60 0 0 0.2 0.2 {}
T {estimated wire load} -210 -60 0 0 0.2 0.2 {}
N -60 -200 -20 -200 {lab=RSTB}
N 20 -170 20 -100 {lab=FD}
N 20 -100 20 -30 {lab=FD}
N 20 -100 180 -100 {lab=FD}
N -140 -100 20 -100 {lab=FD}
N -60 0 -20 0 {lab=TX}
N 20 30 20 80 {lab=PD}
N 20 80 -60 80 {lab=PD}
N 220 -70 220 20 {lab=SFS}
N 140 50 180 50 {lab=SEL}
N 220 80 220 130 {lab=PIX}
N 220 130 300 130 {lab=PIX}
C {iopin.sym} -300 -320 0 1 {name=p0 lab=VDDPIX}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=VSS}
C {iopin.sym} -60 80 0 1 {name=p2 lab=PD}
C {ipin.sym} -60 0 0 0 {name=p3 lab=TX}
C {ipin.sym} -60 -200 0 0 {name=p4 lab=RSTB}
C {ipin.sym} 140 50 0 0 {name=p5 lab=SEL}
C {opin.sym} 300 130 0 0 {name=p6 lab=PIX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MRST L=1.0 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDPIX}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=VDDPIX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MTX L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=MSF L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l4 lab=VDDPIX}
C {lab_pin.sym} 220 -100 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 50 0 0 {name=MSEL L=0.5 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l6 lab=VSS}
C {capa.sym} -140 -70 0 0 {name=CFD m=1 value=2f}
C {lab_pin.sym} -140 -100 0 0 {name=l9 lab=FD}
C {lab_pin.sym} -140 -40 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 20 0 1 {name=l8 lab=SFS}
