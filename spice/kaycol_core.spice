* KAYCOL core
.include ../build/xschem/kaycol_ota.spice
.include ../build/xschem/kaycol_bias.spice
.include ../build/xschem/kaycol_trimdac.spice

.subckt kaycol_core VDD VSS INP INN OUT CAL S1 S2 S3 S4 S5 S6 S7 B0 B1 B2 IBCOL IBCMP
xota VDD VSS INP INN OUT VBP VBC TRA TRB kaycol_ota
xbias VDD VSS VBP VBC IBCOL IBCMP kaycol_bias
xdac VDD VSS VBP CAL S1 S2 S3 S4 S5 S6 S7 B0 B1 B2 TRA TRB kaycol_trimdac
.ends
