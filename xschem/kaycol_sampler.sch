v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KAYCOL CDS sampler} -200 -260 0 0 0.4 0.4 {}
T {Scol: thick-oxide TG, at most 12 kOhm over 1.0 to 2.6 V, 24 ns with Cs} -40 110 0 0 0.2 0.2 {}
T {nfet W=1 L=0.5, pfet W=2 L=0.5 carries the upper column levels} -40 130 0 0 0.2 0.2 {}
T {Cs = 4 units, Cu = 15.5x15.5 um, 0.49 pF: kT/C at the column 51 uV of the 100 uV budget} 280 160 0 0 0.2 0.2 {}
T {Cf, one unit for a gain of 4} 800 -140 0 0 0.2 0.2 {}
T {Srst W=0.84 L=0.15, twice the dummy} 940 -110 0 0 0.2 0.2 {}
T {dummy, half of MRST,
cancels its charge on INN} 1040 110 0 0 0.2 0.2 {}
T {Scal, minimum size,
INN and VCM near 0.35 V} 1280 60 0 0 0.2 0.2 {}
T {minimum inverter for SRSTB} 80 340 0 0 0.2 0.2 {}
T {estimated wire loads} 300 260 0 0 0.2 0.2 {}
T {Gain-1 group: three units join Cf when GAIN is high} 1480 -140 0 0 0.3 0.3 {}
T {top plates on GT, bottom plates on GB; idle in gain 4 with both plates at VCM} 1480 -100 0 0 0.2 0.2 {}
T {MGI W=4: 0.32 kOhm at ss and -40 C, 3 fF on INN when off} 1480 270 0 0 0.2 0.2 {}
T {GT idles at VCM, so MGI holds no Vds in the amplify phase} 1480 290 0 0 0.2 0.2 {}
T {LVT gate, W=8 and 24: at most 1.2 kOhm over OUT's span at ss and -40 C,} 1640 110 0 0 0.2 0.2 {}
T {where standard devices both turn off near OUT = 0.9 V} 1640 130 0 0 0.2 0.2 {}
T {off in gain 4, so OUT sees only their junctions} 1640 150 0 0 0.2 0.2 {}
T {ties, minimum size: static, they only hold the idle plates} 1480 420 0 0 0.2 0.2 {}
T {minimum inverter for GAINB} 80 660 0 0 0.2 0.2 {}
N -60 -60 20 -60 {lab=COL}
N 20 -60 200 -60 {lab=COL}
N 20 -30 20 -60 {lab=COL}
N 200 -30 200 -60 {lab=COL}
N 20 30 20 60 {lab=CSN}
N 200 30 200 60 {lab=CSN}
N 20 60 200 60 {lab=CSN}
N 200 60 300 60 {lab=CSN}
N 300 60 420 60 {lab=CSN}
N 420 60 540 60 {lab=CSN}
N 540 60 660 60 {lab=CSN}
N 300 0 420 0 {lab=INN}
N 420 0 540 0 {lab=INN}
N 540 0 660 0 {lab=INN}
N 660 0 880 0 {lab=INN}
N 880 0 980 0 {lab=INN}
N 980 0 1100 0 {lab=INN}
N 1100 0 1260 0 {lab=INN}
N 1260 0 1340 0 {lab=INN}
N 880 -60 980 -60 {lab=OUT}
N 980 -60 1340 -60 {lab=OUT}
N 1260 60 1260 100 {lab=VCM}
N -20 300 -20 350 {lab=SRST}
N -20 350 -20 400 {lab=SRST}
N -60 350 -20 350 {lab=SRST}
N 20 330 20 350 {lab=SRSTB}
N 20 350 20 370 {lab=SRSTB}
N 20 350 60 350 {lab=SRSTB}
N -20 550 -20 600 {lab=GAIN}
N -20 600 -20 650 {lab=GAIN}
N -60 600 -20 600 {lab=GAIN}
N 20 580 20 600 {lab=GAINB}
N 20 600 20 620 {lab=GAINB}
N 20 600 60 600 {lab=GAINB}
C {iopin.sym} -240 -200 0 1 {name=p0 lab=VDD}
C {iopin.sym} -240 -180 0 1 {name=p1 lab=VDDPIX}
C {iopin.sym} -240 -160 0 1 {name=p2 lab=VSS}
C {iopin.sym} -60 -60 0 1 {name=p3 lab=COL}
C {iopin.sym} 1340 0 0 0 {name=p4 lab=INN}
C {iopin.sym} 1340 -60 0 0 {name=p5 lab=OUT}
C {ipin.sym} 1260 100 3 0 {name=p6 lab=VCM}
C {ipin.sym} -240 -120 0 0 {name=p7 lab=SCOL}
C {ipin.sym} -240 -100 0 0 {name=p8 lab=SCOLB}
C {ipin.sym} -60 350 0 0 {name=p9 lab=SRST}
C {ipin.sym} -240 -80 0 0 {name=p10 lab=SCAL}
C {ipin.sym} -240 -60 0 0 {name=p11 lab=GAIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MCOLN L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=SCOL}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 0 0 0 {name=MCOLP L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 160 0 0 0 {name=l3 lab=SCOLB}
C {lab_pin.sym} 200 0 0 1 {name=l4 lab=VDDPIX}
C {lab_pin.sym} 200 60 0 1 {name=l5 lab=CSN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 30 0 0 {name=CS1 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 30 0 0 {name=CS2 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 30 0 0 {name=CS3 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 30 0 0 {name=CS4 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -30 2 0 {name=CF W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 -30 0 0 {name=MRST L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l6 lab=SRST}
C {lab_pin.sym} 980 -30 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 30 0 0 {name=MRSTD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l8 lab=SRSTB}
C {lab_pin.sym} 1100 60 0 1 {name=l9 lab=INN}
C {lab_pin.sym} 1100 30 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 30 2 1 {name=MCAL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=SCAL}
C {lab_pin.sym} 1260 30 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MINVP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MINVN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 60 350 0 1 {name=l17 lab=SRSTB}
C {capa.sym} 300 230 0 0 {name=CWINN m=1 value=12f}
C {lab_pin.sym} 300 200 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 300 260 0 0 {name=l19 lab=VSS}
C {capa.sym} 400 230 0 0 {name=CWOUT m=1 value=20f}
C {lab_pin.sym} 400 200 0 0 {name=l20 lab=OUT}
C {lab_pin.sym} 400 260 0 0 {name=l21 lab=VSS}
C {capa.sym} 500 230 0 0 {name=CWCS m=1 value=20f}
C {lab_pin.sym} 500 200 0 0 {name=l22 lab=CSN}
C {lab_pin.sym} 500 260 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 30 0 0 {name=CG1 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 0 0 0 {name=l30 lab=GT}
C {lab_pin.sym} 1500 60 0 0 {name=l31 lab=GB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 30 0 0 {name=CG2 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1620 0 0 0 {name=l32 lab=GT}
C {lab_pin.sym} 1620 60 0 0 {name=l33 lab=GB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 30 0 0 {name=CG3 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1740 0 0 0 {name=l34 lab=GT}
C {lab_pin.sym} 1740 60 0 0 {name=l35 lab=GB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MGI L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l36 lab=INN}
C {lab_pin.sym} 1480 200 0 0 {name=l37 lab=GAIN}
C {lab_pin.sym} 1520 230 0 1 {name=l38 lab=GT}
C {lab_pin.sym} 1520 200 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 200 0 0 {name=MGON L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 170 0 1 {name=l40 lab=OUT}
C {lab_pin.sym} 1630 200 0 0 {name=l41 lab=GAIN}
C {lab_pin.sym} 1670 230 0 1 {name=l42 lab=GB}
C {lab_pin.sym} 1670 200 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MGOP L=0.35 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l44 lab=OUT}
C {lab_pin.sym} 1780 200 0 0 {name=l45 lab=GAINB}
C {lab_pin.sym} 1820 230 0 1 {name=l46 lab=GB}
C {lab_pin.sym} 1820 200 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 350 0 0 {name=MGTI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 320 0 1 {name=l48 lab=GT}
C {lab_pin.sym} 1480 350 0 0 {name=l49 lab=GAINB}
C {lab_pin.sym} 1520 380 0 1 {name=l50 lab=VCM}
C {lab_pin.sym} 1520 350 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1650 350 0 0 {name=MGTO L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 320 0 1 {name=l52 lab=GB}
C {lab_pin.sym} 1630 350 0 0 {name=l53 lab=GAINB}
C {lab_pin.sym} 1670 380 0 1 {name=l54 lab=VCM}
C {lab_pin.sym} 1670 350 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MGINVP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MGINVN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 680 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 60 600 0 1 {name=l60 lab=GAINB}
C {lab_pin.sym} -60 600 0 0 {name=l61 lab=GAIN}
C {capa.sym} 600 230 0 0 {name=CWGT m=1 value=10f}
C {lab_pin.sym} 600 200 0 0 {name=l62 lab=GT}
C {lab_pin.sym} 600 260 0 0 {name=l63 lab=VSS}
C {capa.sym} 700 230 0 0 {name=CWGB m=1 value=15f}
C {lab_pin.sym} 700 200 0 0 {name=l64 lab=GB}
C {lab_pin.sym} 700 260 0 0 {name=l65 lab=VSS}
