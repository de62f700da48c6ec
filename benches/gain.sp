* KAYCOL closed-loop gain from a column step
.include include/code.inc
.include include/refs.inc
.include include/rowclock.inc
.include include/gain.inc
.include include/ramp_idle.inc
.param trow = 0
.param tstep = 1.6u
.param vcolumn = {vddpix - 1.6}
* Step at 80% of the span: 0.2 V at a gain of 4, 0.64 V at a gain of 1
.param vstep = {gainsel > 0.5 ? 0.64 : 0.2}

* Supplies
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}

* Column step from a source into the wire
vpix pix_src 0 pwl(0 {vcolumn} {tstep} {vcolumn} {tstep + 20n} {vcolumn - vstep})
rpix pix_src pix 1

* Reset opens at 1.55 us, between two strobes
vsrst srst_src 0 pwl(0 {vdd} 1.55u {vdd} 1.552u 0)
rsrst srst_src srst 200
vscol scol 0 {vddpix}
vscolb scolb 0 0

* Sampler, core and latch
xsamp vdd vddpix 0 col inn out vcm scol scolb srst cal gain kaycol_sampler
xcore vdd 0 vcm inn out cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol ibcmp kaycol_core
xlatch vdd 0 clk out vref q qb kaycol_latch

* Comparator on OUT in auto-zero, its coupling capacitor beside the 2 pF
xcomp vdd 0 out ramp az ibcmp cmp kaycol_sscomp
xload colsink ibcol vddpix 0 kaycol_colload
vsink colsink 0 {vcolumn}

.control
set num_threads = 1
tran 1n 5u 0 5n

* Average over one strobe period before and after the step
meas tran out_before avg v(out) from=1.555u to=1.595u
meas tran col_before avg v(col) from=1.555u to=1.595u
meas tran out_after avg v(out) from=4.55u to=4.65u
meas tran col_after avg v(col) from=4.55u to=4.65u
let gain = (out_after - out_before) / (col_before - col_after)
print gain
.endc
.end
