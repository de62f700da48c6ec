* KAYCOL column
.subckt kaycol_column VDD VDDPIX VSS COL VCM VREF SCOL SCOLB SRST CAL CLK
+ S1 S2 S3 S4 S5 S6 S7 B0 B1 B2 Q OUT GAIN RAMP AZ CMP

* Column sink on the bias copy
xload COL IBCOL VDDPIX VSS kaycol_colload

* CDS stage with the calibration switch on CAL
xsamp VDD VDDPIX VSS COL INN OUT VCM SCOL SCOLB SRST CAL GAIN kaycol_sampler
xcore VDD VSS VCM INN OUT CAL S1 S2 S3 S4 S5 S6 S7 B0 B1 B2 IBCOL IBCMP kaycol_core

* Sign of OUT against the reference
xlatch VDD VSS CLK OUT VREF Q QB kaycol_latch

* Single-slope comparator on OUT and the ramp
xcomp VDD VSS OUT RAMP AZ IBCMP CMP kaycol_sscomp
.ends
