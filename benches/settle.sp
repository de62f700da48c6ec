* KAYCOL settling after a pixel step
.include ../spice/kaycol_column.spice
.include ../spice/kaycol_channel.spice
.include models/kaycol_photodiode.spice
.include include/code.inc
.include include/refs.inc
.include include/gain.inc
.include include/row.inc
.include include/rowclock.inc
.include include/ramp_idle.inc
.param trow = 5u
.csparam ttx = {trow + 1.6u}
.csparam tstrobe = {trow}
.csparam gainnomc = {gainnom}
.csparam vstepnomc = {vstepnom}

* Hold the row 22 us past TX, so that the final value is taken where OUT has stopped
.csparam tend = {trow + 1.6u + 22u}

* Supplies
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}

* Reset opens at 1.55 us into the row, between two strobes
vsrst srst_src 0 pwl(0 {vdd} {trow + 1.55u} {vdd} {trow + 1.55u + 2n} 0)
rsrst srst_src srst 200

* Whole channel at code 0
xch vdd vddpix 0 pd tx rstb sel pix col vcm vref scol scolb srst cal clk
+ s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 q out gain ramp az cmp kaycol_channel

.control
set num_threads = 1
tran 1n $&tend 0 5n

* Hand the row and the strobe timing to the post script, which averages OUT over each strobe period
let ttx_us = 1e6 * ttx
let tpd_us = 1e6 * (ttx - 1.15u)
let gain_nominal = gainnomc
let step_nominal_mv = 1e3 * vstepnomc
let tstrobe_us = 1e6 * tstrobe
let strobe_ns = 100
print ttx_us tpd_us gain_nominal step_nominal_mv tstrobe_us strobe_ns > settle_row.txt
wrdata settle_wave.txt v(out) v(col) v(pd)
.endc
.end
