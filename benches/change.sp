* KAYCOL first row after a change from a gain of 4 to a gain of 1
.include ../spice/kaycol_column.spice
.include ../spice/kaycol_channel.spice
.include models/kaycol_photodiode.spice
.include include/code.inc
.include include/refs.inc
.include include/rowclock.inc
.include include/ramp_idle.inc
.param trow = 5u
.param trow2 = 12u
.param tgain = 10.5u
.csparam trow2c = {trow2}
.csparam tend = {trow2 + 21.7u}

* Supplies
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}

* GAIN rises between the rows, with OUT still holding the first row's signal
vgain gain_src 0 pwl(0 0 {tgain} 0 {tgain + 2n} {vdd})
rgain gain_src gain 1k

* Two rows of pixel timing: reset, photodiode reset through TX, Srst open, transfer
vsel sel_src 0 {vddpix}
rsel sel_src sel 200
vrstb rstb_src 0 pwl(0 0 {trow + 1u} 0 {trow + 1u + 2n} {vddpix}
+ {trow2} {vddpix} {trow2 + 2n} 0 {trow2 + 1u} 0 {trow2 + 1u + 2n} {vddpix})
rrstb rstb_src rstb 200
vtx tx_src 0 pwl(0 0 {trow + 0.2u} 0 {trow + 0.2u + 2n} {vddpix} {trow + 0.4u} {vddpix} {trow + 0.4u + 2n} 0
+ {trow + 1.6u} 0 {trow + 1.6u + 2n} {vddpix} {trow + 1.8u} {vddpix} {trow + 1.8u + 2n} 0
+ {trow2 + 0.2u} 0 {trow2 + 0.2u + 2n} {vddpix} {trow2 + 0.4u} {vddpix} {trow2 + 0.4u + 2n} 0
+ {trow2 + 1.6u} 0 {trow2 + 1.6u + 2n} {vddpix} {trow2 + 1.8u} {vddpix} {trow2 + 1.8u + 2n} 0)
rtx tx_src tx 200
vscol scol_src 0 pwl(0 0 {trow} 0 {trow + 2n} {vddpix})
rscol scol_src scol 200
vscolb scolb_src 0 pwl(0 {vddpix} {trow} {vddpix} {trow + 2n} 0)
rscolb scolb_src scolb 200
vsrst srst_src 0 pwl(0 {vdd} {trow + 1.55u} {vdd} {trow + 1.55u + 2n} 0
+ {trow2} 0 {trow2 + 2n} {vdd} {trow2 + 1.55u} {vdd} {trow2 + 1.55u + 2n} 0)
rsrst srst_src srst 200

* Gain-1 bench photodiode, 1.98 fC in the first row and 0.8 V in the second
xpd pd 0 kaycol_photodiode area = 4 perim = 8 qsig = 6.3e-15 tstart = {trow2 + 0.45u} tstop = {trow2 + 1.45u}
iph1 pd 0 pulse(0 1.98n {trow + 0.45u} 1n 1n {1u - 1n} 1)

* Whole channel at code 0
xch vdd vddpix 0 pd tx rstb sel pix col vcm vref scol scolb srst cal clk
+ s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 q out gain ramp az cmp kaycol_channel

.control
set num_threads = 1
tran 1n $&tend 0 5n
let t0 = trow2c

* Gain of the second row: before the step, and one strobe period 20 us after TX, where OUT has stopped
let tb1 = t0 + 1.555u
let tb2 = t0 + 1.595u
let ta1 = t0 + 21.55u
let ta2 = t0 + 21.65u
meas tran out_before avg v(out) from = $&tb1 to = $&tb2
meas tran col_before avg v(col) from = $&tb1 to = $&tb2
meas tran out_after avg v(out) from = $&ta1 to = $&ta2
meas tran col_after avg v(col) from = $&ta1 to = $&ta2
let column_step_mv = 1e3 * (col_before - col_after)
let gain = (out_after - out_before) / (col_before - col_after)

* Refuse a row whose photodiode clipped or whose step fell short
let tpd = t0 + 0.45u
meas tran pd_min_v min v(pd) from = $&tpd to = $&ta2
print pd_min_v column_step_mv
if pd_min_v < 0
  echo "pixel: the photodiode went below 0 V"
  quit 1
end
if column_step_mv < 760
  echo "pixel: the column step is more than 5% short of 0.8 V"
  quit 1
end
print gain
.endc
.end
