v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 60 0 0 {name=p3 lab=VBP}
C {opin.sym} -400 90 0 0 {name=p4 lab=VBC}
C {opin.sym} -400 120 0 0 {name=p5 lab=IBCOL}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB3 L=1 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W=10 L=1: 4.6 uA, finger of the VBP family} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MB4 L=1 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {matches MB3} 260 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB2 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=NRB}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
T {K=4 copies of MB1: gm(MB1) = 1/Rb, Eq. 15} 60 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MB1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VSS}
T {W=2 L=2 reference diode} 260 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RB W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=NRB}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l19 lab=VSS}
T {about 18.5 kOhm: IBCOL = 2.5 uA at tt} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MS1A L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l20 lab=NSUA}
C {lab_pin.sym} 380 -300 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 420 -330 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 420 -300 0 0 {name=l23 lab=VDD}
T {three in series: weak pull-up, under 0.5 uA} 460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MS1B L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l24 lab=NSUB}
C {lab_pin.sym} 380 -200 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 420 -230 0 0 {name=l26 lab=NSUA}
C {lab_pin.sym} 420 -200 0 0 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MS1C L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l28 lab=NSU}
C {lab_pin.sym} 380 0 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 420 -30 0 0 {name=l30 lab=NSUB}
C {lab_pin.sym} 420 0 0 0 {name=l31 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l32 lab=NSU}
C {lab_pin.sym} 380 200 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 420 230 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l35 lab=VSS}
T {W=1 L=1: holds NSU low once VBN is up} 460 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l36 lab=VBP}
C {lab_pin.sym} 580 200 0 0 {name=l37 lab=NSU}
C {lab_pin.sym} 620 230 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l39 lab=VSS}
T {W=1 L=1: pulls VBP low until NSU falls} 660 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MR1 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l40 lab=VBC}
C {lab_pin.sym} 780 0 0 0 {name=l41 lab=VBP}
C {lab_pin.sym} 820 -30 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l43 lab=VDD}
T {W=4 L=1: 1.8 uA, Eq. 14 ratio with MR3} 860 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MR2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l44 lab=VBC}
C {lab_pin.sym} 780 200 0 0 {name=l45 lab=VBC}
C {lab_pin.sym} 820 230 0 0 {name=l46 lab=NREP}
C {lab_pin.sym} 820 200 0 0 {name=l47 lab=VSS}
T {W=8 L=0.5 LVT: replica of M16 near weak inversion, keeps VBC under 1.4 V} 860 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MR3 L=0.75 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l48 lab=NREP}
C {lab_pin.sym} 780 400 0 0 {name=l49 lab=NREP}
C {lab_pin.sym} 820 430 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l51 lab=VSS}
T {W=2.4 L=0.75: M7 current density, Eq. 14} 860 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MC1 L=1 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l52 lab=IBCOL}
C {lab_pin.sym} 980 0 0 0 {name=l53 lab=VBP}
C {lab_pin.sym} 1020 -30 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l55 lab=VDD}
T {W=5 L=1: 2.5 uA into the column load} 1060 20 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=CWVBP m=1 value=30f}
C {lab_pin.sym} 1200 -30 0 0 {name=l56 lab=VBP}
C {lab_pin.sym} 1200 30 0 0 {name=l57 lab=VSS}
T {estimated wire load} 1230 20 0 0 0.2 0.2 {}
C {capa.sym} 1200 200 0 0 {name=CWVBC m=1 value=15f}
C {lab_pin.sym} 1200 170 0 0 {name=l58 lab=VBC}
C {lab_pin.sym} 1200 230 0 0 {name=l59 lab=VSS}
T {estimated wire load} 1230 220 0 0 0.2 0.2 {}
C {capa.sym} 1200 400 0 0 {name=CWCOL m=1 value=30f}
C {lab_pin.sym} 1200 370 0 0 {name=l60 lab=IBCOL}
C {lab_pin.sym} 1200 430 0 0 {name=l61 lab=VSS}
T {estimated wire load} 1230 420 0 0 0.2 0.2 {}
