v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=COL}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=IBCOL}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=MREF L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l4 sig_type=std_logic lab=IBCOL}
C {lab_pin.sym} 20 -270 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=IBCOL}
C {lab_pin.sym} 20 -300 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {2.5 uA at Vgs 0.85 to 1.02 V, L = 4 for output resistance} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -300 0 0 {name=MSINK1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l8 sig_type=std_logic lab=COL}
C {lab_pin.sym} 420 -270 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l10 sig_type=std_logic lab=IBCOL}
C {lab_pin.sym} 420 -300 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {sink unit 1 of 2, same as MREF} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -300 0 0 {name=MSINK2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l12 sig_type=std_logic lab=COL}
C {lab_pin.sym} 820 -270 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -300 0 0 {name=l14 sig_type=std_logic lab=IBCOL}
C {lab_pin.sym} 820 -300 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {sink unit 2 of 2, same as MREF} 860 -320 0 0 0.2 0.2 {}
