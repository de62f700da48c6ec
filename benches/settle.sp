* KAYCOL settling after a pixel step
.include ../spice/kaycol_channel.spice
.include models/kaycol_photodiode.spice
.include include/code.inc
.include include/refs.inc
.include include/row.inc
.include include/rowclock.inc
.param trow = 5u
.csparam ttx = {trow + 1.6u}
.csparam tend = {trow + 6u}

* Supplies
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}

* Reset opens at 1.55 us into the row, between two strobes
vsrst srst_src 0 pwl(0 {vdd} {trow + 1.55u} {vdd} {trow + 1.55u + 2n} 0)
rsrst srst_src srst 200

* Whole channel at code 0
xch vdd vddpix 0 pd tx rstb sel pix col vcm vref scol scolb srst cal clk
+ s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 q out kaycol_channel

.control
set num_threads = 1
tran 1n $&tend 0 5n

* Final value over one strobe period, then the last exit from the 1 mV band
let tfinal = tend - 0.45u
let tfinal2 = tend - 0.35u
meas tran out_final avg v(out) from = $&tfinal to = $&tfinal2
let high = out_final + 1m
let low = out_final - 1m
let t_above = 0
let t_below = 0
meas tran t_below when v(out) = $&low cross = last
meas tran t_above when v(out) = $&high cross = last
let tlast = t_below
if t_above > tlast
  let tlast = t_above
end
let settle_us = 1e6 * (tlast - ttx)
meas tran out_start find v(out) at = $&ttx
let out_step = out_final - out_start
print out_step
print settle_us
.endc
.end
