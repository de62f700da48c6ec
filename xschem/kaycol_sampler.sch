v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VDDPIX}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=COL}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=INN}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=OUT}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=SCOL}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=SCOLB}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=SRST}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=SCAL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CS1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l12 sig_type=std_logic lab=INN}
C {lab_pin.sym} 0 -370 0 0 {name=l13 sig_type=std_logic lab=CSN}
T {Cu = 0.49 pF, kT/C at the column 51 uV of the 100 uV budget} 30 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=CS2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 300 -370 0 0 {name=l15 sig_type=std_logic lab=CSN}
T {Cs unit 2 of 4, same as CS1} 330 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=CS3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l16 sig_type=std_logic lab=INN}
C {lab_pin.sym} 600 -370 0 0 {name=l17 sig_type=std_logic lab=CSN}
T {Cs unit 3 of 4, same as CS1} 630 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=CS4 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 900 -370 0 0 {name=l19 sig_type=std_logic lab=CSN}
T {Cs unit 4 of 4, same as CS1} 930 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=CF model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l20 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1200 -370 0 0 {name=l21 sig_type=std_logic lab=OUT}
T {Cf, one unit for a gain of 4} 1230 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MCOLN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l22 sig_type=std_logic lab=COL}
C {lab_pin.sym} 20 -70 0 0 {name=l23 sig_type=std_logic lab=CSN}
C {lab_pin.sym} -20 -100 0 0 {name=l24 sig_type=std_logic lab=SCOL}
C {lab_pin.sym} 20 -100 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {Scol nfet, TG at most 12 kOhm over 1.0 to 2.6 V, 24 ns with Cs} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=MCOLP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l26 sig_type=std_logic lab=CSN}
C {lab_pin.sym} 420 -130 0 0 {name=l27 sig_type=std_logic lab=COL}
C {lab_pin.sym} 380 -100 0 0 {name=l28 sig_type=std_logic lab=SCOLB}
C {lab_pin.sym} 420 -100 0 0 {name=l29 sig_type=std_logic lab=VDDPIX}
T {Scol pfet, carries the upper column levels} 460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MRST L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l30 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 -70 0 0 {name=l31 sig_type=std_logic lab=INN}
C {lab_pin.sym} 780 -100 0 0 {name=l32 sig_type=std_logic lab=SRST}
C {lab_pin.sym} 820 -100 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {Srst, twice the dummy} 860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MRSTD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 130 0 0 {name=l35 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1180 100 0 0 {name=l36 sig_type=std_logic lab=SRSTB}
C {lab_pin.sym} 1220 100 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {dummy, half of MRST, cancels its charge on INN} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MINVP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l38 sig_type=std_logic lab=SRSTB}
C {lab_pin.sym} 20 170 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l40 sig_type=std_logic lab=SRST}
C {lab_pin.sym} 20 200 0 0 {name=l41 sig_type=std_logic lab=VDD}
T {inverter for SRSTB} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MINVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l42 sig_type=std_logic lab=SRSTB}
C {lab_pin.sym} 20 430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l44 sig_type=std_logic lab=SRST}
C {lab_pin.sym} 20 400 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {inverter for SRSTB} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MCAL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l46 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 420 330 0 0 {name=l47 sig_type=std_logic lab=INN}
C {lab_pin.sym} 380 300 0 0 {name=l48 sig_type=std_logic lab=SCAL}
C {lab_pin.sym} 420 300 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {Scal, minimum size, INN and VCM near 0.35 V} 460 280 0 0 0.2 0.2 {}
C {capa.sym} 1600 -400 0 0 {name=CWINN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -430 0 0 {name=l50 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1600 -370 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {estimated wire load} 1630 -420 0 0 0.2 0.2 {}
C {capa.sym} 1800 -400 0 0 {name=CWOUT m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -430 0 0 {name=l52 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1800 -370 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {estimated wire load} 1830 -420 0 0 0.2 0.2 {}
C {capa.sym} 2000 -400 0 0 {name=CWCS m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -430 0 0 {name=l54 sig_type=std_logic lab=CSN}
C {lab_pin.sym} 2000 -370 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {estimated wire load} 2030 -420 0 0 0.2 0.2 {}
