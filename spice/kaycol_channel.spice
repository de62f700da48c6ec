* KAYCOL channel
.subckt kaycol_channel VDD VDDPIX VSS PD TX RSTB SEL PIX COL VCM VREF SCOL SCOLB SRST CAL CLK
+ S1 S2 S3 S4 S5 S6 S7 B0 B1 B2 Q OUT GAIN RAMP AZ CMP

* Pixel onto the column wire, which is the bench's from PIX to COL
xpix VDDPIX VSS PD TX RSTB SEL PIX kaycol_pixel
xcol VDD VDDPIX VSS COL VCM VREF SCOL SCOLB SRST CAL CLK S1 S2 S3 S4 S5 S6 S7 B0 B1 B2 Q OUT GAIN
+ RAMP AZ CMP kaycol_column
.ends
