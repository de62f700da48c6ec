* KAYCOL channel
.subckt kaycol_channel VDD VDDPIX VSS PD TX RSTB SEL PIX COL VCM VREF SCOL SCOLB SRST CAL CLK
+ S1 S2 S3 S4 S5 S6 S7 B0 B1 B2 Q OUT GAIN

* Pixel onto the column wire, which is the bench's from PIX to COL
xpix VDDPIX VSS PD TX RSTB SEL PIX kaycol_pixel
xload COL IBCOL VSS kaycol_colload

* CDS stage with the calibration switch on CAL
xsamp VDD VDDPIX VSS COL INN OUT VCM SCOL SCOLB SRST CAL GAIN kaycol_sampler
xcore VDD VSS VCM INN OUT CAL S1 S2 S3 S4 S5 S6 S7 B0 B1 B2 IBCOL kaycol_core

* Sign of OUT against the reference
xlatch VDD VSS CLK OUT VREF Q QB kaycol_latch
.ends
