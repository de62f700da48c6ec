v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KAYCOL single-slope comparator with a summing input} -620 -560 0 0 0.4 0.4 {}
T {CCO, CCR 10x10 um, 0.21 pF each, the largest that keeps OUT's load near 0.15 pF;
top plates on SUM. By charge SUM moves 0.46 of OUT + RAMP, small-signal 0.34 to 0.36
with the pair's Miller charge. OUT sees 0.12 to 0.16 pF at 1 kHz, 0.10 to 0.13 pF at 30 MHz} -620 -20 0 0 0.2 0.2 {}
T {CH1, CH2: two more units to VSS, so REF's
capacitance matches SUM's and injection is common mode} -360 140 0 0 0.2 0.2 {}
T {M1, M2 W=5.4 L=2 LVT: weak inversion at 1.2 uA; the gates sit at VDD - Vsg(M3),
0.73 V at ss, and LVT leaves TAIL 0.13 V or more there; L=2 for A0 of 90 to 100,
which lowers the noise bandwidth} 60 230 0 0 0.2 0.2 {}
T {M3, M4 W=2.7 L=4 LVT: a standard pfet's 1.1 V Vsg at ss would leave
TAIL no headroom; long and strongly inverted for low gm (load noise)
and a high output resistance; gates at 1.39 V at ff, so SUM stays 0.17 V below VDD} 60 -320 0 0 0.2 0.2 {}
T {MB W=6 (three 2 um fingers), MT W=8 (four), L=2: tail 4/3 of IBCMP, 2.45 uA,
enough slew for O1 to clip within 110 ns of the 20-count step;
MT wide, so it stays in saturation with TAIL at 0.13 V at ss} -220 300 0 0 0.2 0.2 {}
T {auto-zero switches, each gate to its own drain:
LVT nfet conducts at ss (gates at 0.73 V), standard pfet at ff
(gates at 1.39 V) and stays off with SUM near VDD, where an LVT pfet
would leak SUM away; W=0.42 L=0.5 alike on both sides, for equal
injection and low leakage} -620 -340 0 0 0.2 0.2 {}
T {M5 W=1.1 L=3.5 LVT: W/L a little under half of M4's for a sink of a quarter of
the tail, trimmed for the shorter L, so the second stage trips within 0.3 count
of O1's auto-zero level. Its gate is most of O1's capacitance, which sets the noise
bandwidth: first-stage pole 2.0 MHz, 170 to 250 uV at OUT} 600 -560 0 0 0.2 0.2 {}
T {M6 W=2 L=2, one finger of MB: 0.61 uA} 600 240 0 0 0.2 0.2 {}
T {minimum NOR: holds CMP low through auto-zero,
when O2 is not defined; drives one standard-cell input} 860 -320 0 0 0.2 0.2 {}
T {minimum inverter for AZB} 1100 -560 0 0 0.2 0.2 {}
T {estimated wire loads} 1260 100 0 0 0.2 0.2 {}
N 120 -130 120 -80 {lab=O1}
N 120 -80 120 -30 {lab=O1}
N 280 -130 280 -80 {lab=DREF}
N 280 -80 280 -30 {lab=DREF}
N 120 30 120 60 {lab=TAIL}
N 120 60 200 60 {lab=TAIL}
N 200 60 280 60 {lab=TAIL}
N 280 60 280 30 {lab=TAIL}
N 200 60 200 130 {lab=TAIL}
N 320 -160 360 -160 {lab=DREF}
N 360 -160 360 -80 {lab=DREF}
N 280 -80 360 -80 {lab=DREF}
N 80 -160 40 -160 {lab=DREF}
N 20 130 20 110 {lab=IBCMP}
N 20 110 -40 110 {lab=IBCMP}
N -40 110 -40 160 {lab=IBCMP}
N -40 160 -20 160 {lab=IBCMP}
C {iopin.sym} -600 -500 0 1 {name=p0 lab=VDD}
C {iopin.sym} -600 -480 0 1 {name=p1 lab=VSS}
C {ipin.sym} -600 -460 0 0 {name=p2 lab=OUT}
C {ipin.sym} -600 -440 0 0 {name=p3 lab=RAMP}
C {ipin.sym} -600 -420 0 0 {name=p4 lab=AZ}
C {iopin.sym} -600 -400 0 1 {name=p5 lab=IBCMP}
C {opin.sym} -520 -380 0 0 {name=p6 lab=CMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 -100 0 0 {name=CCO W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -560 -130 0 1 {name=l1 lab=SUM}
C {lab_pin.sym} -560 -70 0 1 {name=l2 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} -460 -100 0 0 {name=CCR W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -460 -130 0 1 {name=l3 lab=SUM}
C {lab_pin.sym} -460 -70 0 1 {name=l4 lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 80 0 0 {name=CH1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -300 50 0 1 {name=l5 lab=REF}
C {lab_pin.sym} -300 110 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 80 0 0 {name=CH2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -200 50 0 1 {name=l7 lab=REF}
C {lab_pin.sym} -200 110 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1 L=2 W=5.4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l9 lab=SUM}
C {lab_pin.sym} 120 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 120 -80 0 0 {name=l11 lab=O1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 1 {name=M2 L=2 W=5.4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=REF}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -160 0 0 {name=M4 L=4 W=2.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -160 0 0 {name=l14 lab=DREF}
C {lab_pin.sym} 120 -190 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 120 -160 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -160 0 1 {name=M3 L=4 W=2.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -190 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 280 -160 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 360 -80 0 1 {name=l84 lab=DREF}
C {lab_pin.sym} 200 60 0 1 {name=l19 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 180 160 0 0 {name=MT L=2 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 160 0 0 {name=l20 lab=IBCMP}
C {lab_pin.sym} 200 190 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 200 160 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MB L=2 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 110 0 0 {name=l23 lab=IBCMP}
C {lab_pin.sym} 20 190 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -60 0 0 {name=MSN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -240 -60 0 0 {name=l26 lab=AZ}
C {lab_pin.sym} -200 -90 0 1 {name=l27 lab=O1}
C {lab_pin.sym} -200 -30 0 1 {name=l28 lab=SUM}
C {lab_pin.sym} -200 -60 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -220 -200 0 0 {name=MSP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 -200 0 0 {name=l30 lab=AZB}
C {lab_pin.sym} -200 -230 0 1 {name=l31 lab=SUM}
C {lab_pin.sym} -200 -170 0 1 {name=l32 lab=O1}
C {lab_pin.sym} -200 -200 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -60 0 0 {name=MRN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -60 0 0 {name=l34 lab=AZ}
C {lab_pin.sym} 480 -90 0 1 {name=l35 lab=DREF}
C {lab_pin.sym} 480 -30 0 1 {name=l36 lab=REF}
C {lab_pin.sym} 480 -60 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 0 {name=MRP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -200 0 0 {name=l38 lab=AZB}
C {lab_pin.sym} 480 -230 0 1 {name=l39 lab=REF}
C {lab_pin.sym} 480 -170 0 1 {name=l40 lab=DREF}
C {lab_pin.sym} 480 -200 0 1 {name=l41 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -160 0 0 {name=M5 L=3.5 W=1.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 -160 0 0 {name=l42 lab=O1}
C {lab_pin.sym} 680 -190 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 680 -160 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 680 -130 0 1 {name=l45 lab=O2}
C {sky130_fd_pr/nfet_01v8.sym} 660 160 0 0 {name=M6 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 160 0 0 {name=l46 lab=IBCMP}
C {lab_pin.sym} 680 130 0 1 {name=l47 lab=O2}
C {lab_pin.sym} 680 190 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 680 160 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l50 lab=AZ}
C {lab_pin.sym} 920 -230 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 920 -200 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 920 -170 0 1 {name=l53 lab=NX}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l54 lab=O2}
C {lab_pin.sym} 920 -130 0 1 {name=l55 lab=NX}
C {lab_pin.sym} 920 -100 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 920 -70 0 1 {name=l57 lab=CMP}
C {sky130_fd_pr/nfet_01v8.sym} 900 20 0 0 {name=MNA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 20 0 0 {name=l58 lab=AZ}
C {lab_pin.sym} 920 -10 0 1 {name=l59 lab=CMP}
C {lab_pin.sym} 920 50 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 920 20 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 20 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 20 0 0 {name=l62 lab=O2}
C {lab_pin.sym} 1040 -10 0 1 {name=l63 lab=CMP}
C {lab_pin.sym} 1040 50 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1040 20 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -460 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -460 0 0 {name=l66 lab=AZ}
C {lab_pin.sym} 1140 -490 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1140 -460 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1140 -430 0 1 {name=l69 lab=AZB}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -380 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -380 0 0 {name=l70 lab=AZ}
C {lab_pin.sym} 1140 -410 0 1 {name=l71 lab=AZB}
C {lab_pin.sym} 1140 -350 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1140 -380 0 1 {name=l73 lab=VSS}
C {capa.sym} 1280 180 0 0 {name=CWSUM m=1 value=3f}
C {lab_pin.sym} 1280 150 0 1 {name=l74 lab=SUM}
C {lab_pin.sym} 1280 210 0 1 {name=l75 lab=VSS}
C {capa.sym} 1360 180 0 0 {name=CWREF m=1 value=3f}
C {lab_pin.sym} 1360 150 0 1 {name=l76 lab=REF}
C {lab_pin.sym} 1360 210 0 1 {name=l77 lab=VSS}
C {capa.sym} 1440 180 0 0 {name=CWO1 m=1 value=2f}
C {lab_pin.sym} 1440 150 0 1 {name=l78 lab=O1}
C {lab_pin.sym} 1440 210 0 1 {name=l79 lab=VSS}
C {capa.sym} 1520 180 0 0 {name=CWOUT m=1 value=5f}
C {lab_pin.sym} 1520 150 0 1 {name=l80 lab=OUT}
C {lab_pin.sym} 1520 210 0 1 {name=l81 lab=VSS}
C {capa.sym} 1600 180 0 0 {name=CWRAMP m=1 value=5f}
C {lab_pin.sym} 1600 150 0 1 {name=l82 lab=RAMP}
C {lab_pin.sym} 1600 210 0 1 {name=l83 lab=VSS}
