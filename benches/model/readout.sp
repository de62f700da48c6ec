* KAYCOL transistor readout at three column steps
.include ../include/code.inc
.include ../include/refs.inc
.include ../include/gain.inc
.param vcolumn = {vddpix - 1.6}
.param period = 22u

* Pick the column steps of the gain setting
* The steps are 0.05, 0.15 and 0.25 V at a gain of 4, and 0.2, 0.5 and 0.8 V at a gain of 1.
.param step1 = {gainsel > 0.5 ? 0.2 : 0.05}
.param step2 = {gainsel > 0.5 ? 0.5 : 0.15}
.param step3 = {gainsel > 0.5 ? 0.8 : 0.25}

* Supplies and bias copy into the column sink
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}
xload colsink ibcol vddpix 0 kaycol_colload
vsink colsink 0 {vcolumn}

* Drive one column step a readout
vpix pix_src 0 pwl(0 {vcolumn}
+ {1.6u} {vcolumn} {1.62u} {vcolumn - step1} {period} {vcolumn - step1} {period + 20n} {vcolumn}
+ {period + 1.6u} {vcolumn} {period + 1.62u} {vcolumn - step2} {2 * period} {vcolumn - step2} {2 * period + 20n} {vcolumn}
+ {2 * period + 1.6u} {vcolumn} {2 * period + 1.62u} {vcolumn - step3})
rpix pix_src pix 1

* Reset closes at each readout's start and opens at 1.55 us
vsrst srst_src 0 pwl(0 {vdd} 1.55u {vdd} 1.552u 0
+ {period} 0 {period + 2n} {vdd} {period + 1.55u} {vdd} {period + 1.552u} 0
+ {2 * period} 0 {2 * period + 2n} {vdd} {2 * period + 1.55u} {vdd} {2 * period + 1.552u} 0)
rsrst srst_src srst 200
vscol scol 0 {vddpix}
vscolb scolb 0 0

* Sampler and core
xsamp vdd vddpix 0 col inn out vcm scol scolb srst cal gain kaycol_sampler
xcore vdd 0 vcm inn out cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol ibcmp kaycol_core

.control
set num_threads = 1
tran 2n 66u 0 10n
let p = 22u

* Settled OUT and the column levels of readouts 1 to 3
let n = 0
foreach readout 1 2 3
  let tr1 = n * p + 1.45u
  let tr2 = n * p + 1.54u
  let ts1 = n * p + 21.4u
  let ts2 = n * p + 21.9u
  meas tran col_reset_$readout avg v(col) from = $&tr1 to = $&tr2
  meas tran col_signal_$readout avg v(col) from = $&ts1 to = $&ts2
  meas tran out_$readout avg v(out) from = $&ts1 to = $&ts2
  let n = n + 1
end
.endc
.end
