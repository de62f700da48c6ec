v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KAYCOL column load} -120 -320 0 0 0.4 0.4 {}
T {RC1 + RC2 about 190 kOhm: IBCOL times RC lifts the
cascode gate, so the sinks' drains sit at 0.27 V (ss) to 0.50 V (ff);
VCL taps it 0.4 of the way down, a drop that grows with IBCOL} -200 -110 0 0 0.2 0.2 {}
T {MRC copies one cascode, so MREF's drain
sits at the sinks' drain level} 140 -120 0 0 0.2 0.2 {}
T {MREF is one sink unit, a 2 uA diode through MRC} 140 90 0 0 0.2 0.2 {}
T {RF about 4 MOhm, no DC current} 180 -160 0 0 0.2 0.2 {}
T {CF 60x60 um MIM over MCF, a thin-oxide gate of about 30 pF: the 37 pF filter
keeps bias noise off the column, spreads the charge of IBCOL's dip at each OUT step over 150 us,
and takes the sinks' gate charge of an idle column's first row with a 0.26 mV step} 280 110 0 0 0.2 0.2 {}
T {sinks W=4 L=8: 2 uA each, W/L = 1/2 for low gm and noise current;
five units, about 8 uA at tt, which sets how fast the column falls} 540 130 0 0 0.2 0.2 {}
T {cascodes W=4 L=1, one a sink, in weak inversion so COL can fall to 0.65 V;
they hold the sinks' drains still, so a column step no longer kicks the sink gates} 540 -160 0 0 0.2 0.2 {}
T {estimated wire loads} 1160 70 0 0 0.2 0.2 {}
T {clamp W=32 L=1 from VDDPIX, gate on VCL: with no row selected it holds COL
at 0.22 V (ss) to 0.41 V (ff), so the cascodes and sinks stay near their row levels;
off by over 0.4 V in a row, and the load's current stays within 2% down to 0.6 V at ff} 1160 -240 0 0 0.2 0.2 {}
C {iopin.sym} 1000 -240 0 0 {name=p0 lab=COL}
C {iopin.sym} -100 -240 0 1 {name=p1 lab=IBCOL}
C {iopin.sym} -100 -300 0 1 {name=p3 lab=VDDPIX}
C {iopin.sym} -100 -270 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RC1 W=0.35 L=74 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=IBCOL}
C {lab_pin.sym} 0 -170 0 0 {name=l65 lab=VCL}
C {lab_pin.sym} -20 -200 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -140 0 0 {name=RC2 W=0.35 L=111 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -110 0 0 {name=l2 lab=NR}
C {lab_pin.sym} -20 -140 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -60 0 0 {name=MRC L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l4 lab=NR}
C {lab_pin.sym} 80 -60 0 0 {name=l5 lab=IBCOL}
C {lab_pin.sym} 120 -30 0 1 {name=l6 lab=Y}
C {lab_pin.sym} 120 -60 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 40 0 0 {name=MREF L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l8 lab=Y}
C {lab_pin.sym} 80 40 0 0 {name=l9 lab=NR}
C {lab_pin.sym} 120 70 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 120 40 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -60 0 0 {name=RF W=0.35 L=4400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -90 0 1 {name=l12 lab=NR}
C {lab_pin.sym} 240 -30 0 1 {name=l13 lab=NG}
C {lab_pin.sym} 220 -60 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 20 0 0 {name=CF W=60 L=60 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 320 -10 0 1 {name=l15 lab=NG}
C {lab_pin.sym} 320 50 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 20 0 0 {name=MCF L=10 W=360 nf=36 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -10 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 400 20 0 0 {name=l18 lab=NG}
C {lab_pin.sym} 440 50 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 440 20 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -40 0 0 {name=MCAS1 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 -70 0 1 {name=l21 lab=COL}
C {lab_pin.sym} 540 -40 0 0 {name=l22 lab=IBCOL}
C {lab_pin.sym} 580 -10 0 1 {name=l23 lab=X}
C {lab_pin.sym} 580 -40 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -40 0 0 {name=MCAS2 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 -70 0 1 {name=l25 lab=COL}
C {lab_pin.sym} 660 -40 0 0 {name=l26 lab=IBCOL}
C {lab_pin.sym} 700 -10 0 1 {name=l27 lab=X}
C {lab_pin.sym} 700 -40 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -40 0 0 {name=MCAS3 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l29 lab=COL}
C {lab_pin.sym} 780 -40 0 0 {name=l30 lab=IBCOL}
C {lab_pin.sym} 820 -10 0 1 {name=l31 lab=X}
C {lab_pin.sym} 820 -40 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 -40 0 0 {name=MCAS4 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 -70 0 1 {name=l33 lab=COL}
C {lab_pin.sym} 900 -40 0 0 {name=l34 lab=IBCOL}
C {lab_pin.sym} 940 -10 0 1 {name=l35 lab=X}
C {lab_pin.sym} 940 -40 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -40 0 0 {name=MCAS5 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -70 0 1 {name=l37 lab=COL}
C {lab_pin.sym} 1020 -40 0 0 {name=l38 lab=IBCOL}
C {lab_pin.sym} 1060 -10 0 1 {name=l39 lab=X}
C {lab_pin.sym} 1060 -40 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 60 0 0 {name=MSINK1 L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l41 lab=X}
C {lab_pin.sym} 540 60 0 0 {name=l42 lab=NG}
C {lab_pin.sym} 580 90 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 580 60 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 60 0 0 {name=MSINK2 L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 30 0 1 {name=l45 lab=X}
C {lab_pin.sym} 660 60 0 0 {name=l46 lab=NG}
C {lab_pin.sym} 700 90 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 700 60 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 60 0 0 {name=MSINK3 L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l49 lab=X}
C {lab_pin.sym} 780 60 0 0 {name=l50 lab=NG}
C {lab_pin.sym} 820 90 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 820 60 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 60 0 0 {name=MSINK4 L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 30 0 1 {name=l53 lab=X}
C {lab_pin.sym} 900 60 0 0 {name=l54 lab=NG}
C {lab_pin.sym} 940 90 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 940 60 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 60 0 0 {name=MSINK5 L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l57 lab=X}
C {lab_pin.sym} 1020 60 0 0 {name=l58 lab=NG}
C {lab_pin.sym} 1060 90 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1060 60 0 1 {name=l60 lab=VSS}
C {capa.sym} 1180 20 0 0 {name=CWX m=1 value=5f}
C {lab_pin.sym} 1180 -10 0 1 {name=l61 lab=X}
C {lab_pin.sym} 1180 50 0 1 {name=l62 lab=VSS}
C {capa.sym} 1260 20 0 0 {name=CWB m=1 value=5f}
C {lab_pin.sym} 1260 -10 0 1 {name=l63 lab=IBCOL}
C {lab_pin.sym} 1260 50 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -160 0 0 {name=MCL L=1 W=32 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -190 0 1 {name=l68 lab=VDDPIX}
C {lab_pin.sym} 1140 -160 0 0 {name=l69 lab=VCL}
C {lab_pin.sym} 1180 -130 0 1 {name=l70 lab=COL}
C {lab_pin.sym} 1180 -160 0 1 {name=l71 lab=VSS}
