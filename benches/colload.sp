* KAYCOL column load compliance
.include models/kaycol_photodiode.spice
.include include/code.inc
.include include/refs.inc

* Supplies
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}

* Pixel held in reset: RSTB low, TX and SEL high, so that PD is held at FD and no node floats
vsel sel_src 0 {vddpix}
rsel sel_src sel 200
vrstb rstb_src 0 0
rrstb rstb_src rstb 200
vtx tx_src 0 {vddpix}
rtx tx_src tx 200
xpd pd 0 kaycol_photodiode
xpix vddpix 0 pd tx rstb sel pix kaycol_pixel

* Core as a follower, its bias copy into the pixel's column load
xcore vdd 0 vcm out out cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol ibcmp kaycol_core
xload col ibcol vddpix 0 kaycol_colload

* Second core and load with the column forced
* IBCOL feeds one reference diode, so the swept load gets a core of its own.
xcore_swept vdd 0 vcm out_swept out_swept cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol_swept ibcmp_swept kaycol_core
vbias ibcol_swept ibcol_load 0
xload_swept col_swept ibcol_load vddpix 0 kaycol_colload
vforce force 0 pwl(0 {vddpix - 1.6} 1 {vddpix - 1.6})
vcolumn force col_swept 0

.control
set num_threads = 1

* Reset level of the pixel-driven column
op
let reset_level_v = v(col)
print reset_level_v > colload_reset.txt

* Ramp the forced column down from the reset level
* A DC sweep gmin-steps at every point on the extracted core, so the sweep is a slow ramp instead.
* At 7 mV/us the column's own capacitance draws well under 1 nA.
let ramp = vector(4)
let ramp[0] = 0
let ramp[1] = reset_level_v
let ramp[2] = 200u
let ramp[3] = 0.3
alter @vforce[pwl] = ramp
tran 0.1u 200u 0 0.5u
let level = v(force)
let column_current = i(vcolumn)
let bias_current = i(vbias)
wrdata colload_sweep.txt level column_current bias_current
.endc
.end
