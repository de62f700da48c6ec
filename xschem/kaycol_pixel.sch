v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDPIX}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=TX}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=RSTB}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=SEL}
C {opin.sym} -400 -360 0 0 {name=p7 lab=PIX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MRST L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l8 sig_type=std_logic lab=FD}
C {lab_pin.sym} 20 -430 0 0 {name=l9 sig_type=std_logic lab=VDDPIX}
C {lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 20 -400 0 0 {name=l11 sig_type=std_logic lab=VDDPIX}
T {hard reset to VDDPIX, L = 1 for low off leakage into FD at ff} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=MTX L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l12 sig_type=std_logic lab=FD}
C {lab_pin.sym} 20 -170 0 0 {name=l13 sig_type=std_logic lab=PD}
C {lab_pin.sym} -20 -200 0 0 {name=l14 sig_type=std_logic lab=TX}
C {lab_pin.sym} 20 -200 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {minimum size for low feedthrough onto FD} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -400 0 0 {name=MSF L=0.5 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l16 sig_type=std_logic lab=VDDPIX}
C {lab_pin.sym} 420 -370 0 0 {name=l17 sig_type=std_logic lab=SFS}
C {lab_pin.sym} 380 -400 0 0 {name=l18 sig_type=std_logic lab=FD}
C {lab_pin.sym} 420 -400 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {W/L = 2 for gm at 5 uA, keeps the column below the SEL clip} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -200 0 0 {name=MSEL L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l20 sig_type=std_logic lab=SFS}
C {lab_pin.sym} 420 -170 0 0 {name=l21 sig_type=std_logic lab=PIX}
C {lab_pin.sym} 380 -200 0 0 {name=l22 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 420 -200 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {wide so SEL stays in triode at the reset level} 460 -220 0 0 0.2 0.2 {}
C {capa.sym} 0 0 0 0 {name=CFD m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 -30 0 0 {name=l24 sig_type=std_logic lab=FD}
C {lab_pin.sym} 0 30 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {estimated wire load} 30 -20 0 0 0.2 0.2 {}
