v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KAYCOL column load} -120 -220 0 0 0.4 0.4 {}
T {W=4 L=8: 2 uA at Vgs 1.0 to 1.2 V, W/L = 1/2 for low gm and noise current} -160 170 0 0 0.2 0.2 {}
T {about 4 MOhm, no DC current: a 12 kHz pole with CF keeps bias noise,
and output steps coupled into VBP, off the column} 120 -90 0 0 0.2 0.2 {}
T {40x40 um, about 3.3 pF: filter cap of the sink gates} 120 170 0 0 0.2 0.2 {}
T {five sink units as MREF, 10 uA: the row settles in 1.21 us at ss, 85 C, high passives} 240 -60 0 0 0.2 0.2 {}
N 20 -100 20 -50 {lab=IBCOL}
N -20 0 -20 -50 {lab=IBCOL}
N -20 -50 20 -50 {lab=IBCOL}
N 20 -50 20 -30 {lab=IBCOL}
N 20 -50 100 -50 {lab=IBCOL}
N 100 10 100 60 {lab=NG}
N 100 60 160 60 {lab=NG}
N 100 60 100 130 {lab=NG}
N 100 130 240 130 {lab=NG}
N 240 130 340 130 {lab=NG}
N 340 130 440 130 {lab=NG}
N 440 130 540 130 {lab=NG}
N 540 130 640 130 {lab=NG}
N 240 60 240 130 {lab=NG}
N 340 60 340 130 {lab=NG}
N 440 60 440 130 {lab=NG}
N 540 60 540 130 {lab=NG}
N 640 60 640 130 {lab=NG}
N 280 30 280 0 {lab=COL}
N 380 30 380 0 {lab=COL}
N 480 30 480 0 {lab=COL}
N 580 30 580 0 {lab=COL}
N 680 30 680 0 {lab=COL}
N 280 0 380 0 {lab=COL}
N 380 0 480 0 {lab=COL}
N 480 0 580 0 {lab=COL}
N 580 0 680 0 {lab=COL}
N 680 0 760 0 {lab=COL}
C {iopin.sym} 760 0 0 0 {name=p0 lab=COL}
C {iopin.sym} 20 -100 3 0 {name=p1 lab=IBCOL}
C {iopin.sym} -100 -160 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MREF L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -20 0 0 {name=RF W=0.35 L=4400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -20 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 100 130 0 0 {name=l4 lab=NG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 90 0 0 {name=CF W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 160 120 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 60 0 0 {name=MSINK1 L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 280 60 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 60 0 0 {name=MSINK2 L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 90 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 380 60 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 60 0 0 {name=MSINK3 L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 90 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 480 60 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 60 0 0 {name=MSINK4 L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 90 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 580 60 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 60 0 0 {name=MSINK5 L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 90 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 680 60 0 1 {name=l15 lab=VSS}
