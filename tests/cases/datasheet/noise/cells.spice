* two fingers of one extracted device
.subckt kaycol_core VDD VSS INP INN OUT
X1 tra trb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.75
X2 VSS trb tra VSS sky130_fd_pr__nfet_01v8 ad='0.29 * 1.5' pd=3.29
+ as=0.435 ps=3.29 w=3 l=0.75
.ends kaycol_core
