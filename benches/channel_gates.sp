* KAYCOL channel row with the routed column logic as gates through both conversions
.include ../spice/kaycol_column.spice
.include ../spice/kaycol_channel.spice
.include models/kaycol_photodiode.spice
.include ../build/flow/kaycol_collogic_gates.spice
.include include/refs.inc
.include include/gain.inc
.include include/calclock.inc
.param tramp = 10u
.param tcal0 = 25u
.param tsettle = {tcal0 + 6 * tclk + 5u}
.param trow = {tsettle + 20u}
.param trow2 = 1
.include include/ramp.inc

* Bench photodiode: 1 um2 for the 0.25 V step, 4 um2 for the 0.8 V step of a gain of 1
.param txon = 1
.param pdarea = {gainsel > 0.5 ? 4 : 1}
.param qscale = {gainsel > 0.5 ? 6.3 / 1.98 : 1}
.param vstepnom = {gainsel > 0.5 ? 0.8 : 0.25}
.include include/convrow.inc
xpd pd 0 kaycol_photodiode area = {pdarea} perim = {4 * sqrt(pdarea)} qsig = {qscale * 1.98e-15}
+ tstart = {trow + 0.45u} tstop = {trow + 1.45u}

.csparam tsettlec = {tsettle}
.csparam trowc = {trow}
.csparam vddc = {vdd}
.csparam vstepnomc = {vstepnom}
.csparam tperiodc = {tperiod}

* Supplies ramp from zero, so the bias starts as at power-up
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddpix vddpix 0 pwl(0 0 {tramp} {vddpix})

* Reset switch opens for the search and closes after it
vsrstcal srst_adj 0 pwl(0 0 {tcal0 - 1u} 0 {tcal0 - 1u + 5n} {-vdd} {tsettle} {-vdd} {tsettle + 5n} 0)

* Search clock, then the row strobe at 10 MHz
vclkrow clkrow clkcal pulse(0 {vdd} {trow} 1n 1n 49n 100n)
rclk clkrow clk 200

* Logic reset and start
vrstn rstn_src 0 pwl(0 0 15u 0 15.005u {vdd})
rrstn rstn_src rstn 1k
vstart start_src 0 pwl(0 0 18u 0 18.005u {vdd})
rstart start_src start 1k

* Whole channel
xch vdd vddpix 0 pd tx rstb sel pix col vcm vref scol scolb srst cal clk
+ s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 q out gain ramp az cmp kaycol_channel
ccmpwire cmp 0 5f

* Column logic as gates on its own supply source, CCLK at 100 MHz in the two conversion windows only
vlogic vdd vddlogic 0
vcclk1 cclk_src cclk2 pulse(0 {vdd} {trow + 1.595u} 0.2n 0.2n 4.8n 10n 65)
vcclk2 cclk2 0 pulse(0 {vdd} {trow + 3.995u} 0.2n 0.2n 4.8n 10n 1026)
rcclk cclk_src cclk 200
xlogic clk cclk rstn start q run up cmp s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 cal done
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 vddlogic 0 kaycol_collogic_gates

.control
set num_threads = 1
let tend = trowc + 22.6u
tran 10n $&tend 0 2u
let vhalf = vddc / 2
let t0 = trowc

* Code found and the offset it leaves in unity feedback
let tfrom = t0 - 5u
let tto = t0 - 1u
let vdiff = v(out) - v(vcm)
meas tran vos_found avg vdiff from = $&tfrom to = $&tto
let vos_trimmed_mv = 1e3 * abs(vos_found)
let units = 0
foreach bit s1 s2 s3 s4 s5 s6 s7 b0 b1 b2
  meas tran l$bit find v($bit) at = $&tto
end
foreach bit ls1 ls2 ls3 ls4 ls5 ls6 ls7
  if $bit > vhalf
    let units = units + 8
  end
end
if lb0 > vhalf
  let units = units + 1
end
if lb1 > vhalf
  let units = units + 2
end
if lb2 > vhalf
  let units = units + 4
end
let code = units - 32

* CDS gain: before the step, and one strobe period 20 us after TX, where the settle bench shows OUT stopped
let tb1 = t0 + 1.555u
let tb2 = t0 + 1.595u
let ta1 = t0 + 22.45u
let ta2 = t0 + 22.55u
meas tran out_before avg v(out) from = $&tb1 to = $&tb2
meas tran col_before avg v(col) from = $&tb1 to = $&tb2
meas tran out_after avg v(out) from = $&ta1 to = $&ta2
meas tran col_after avg v(col) from = $&ta1 to = $&ta2
let column_step_mv = 1e3 * (col_before - col_after)
let gain = (out_after - out_before) / (col_before - col_after)

* Refuse a row whose photodiode clipped or whose step fell short
let tpd = t0 + 0.45u
meas tran pd_min_v min v(pd) from = $&tpd to = $&ta2
let step_floor_mv = 0.95e3 * vstepnomc
print pd_min_v column_step_mv
if pd_min_v < 0
  echo "pixel: the photodiode went below 0 V"
  quit 1
end
if column_step_mv < step_floor_mv
  echo "pixel: the column step is more than 5% short of its nominal size"
  quit 1
end

* Conversion result held by the gates' counter
let tread = t0 + 14.4u
let result = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran rd$bit find v(d$bit) at = $&tread
  if rd$bit > vhalf
    let result = result + weight
  end
  let weight = 2 * weight
end
meas tran rd10 find v(d10) at = $&tread
if rd10 > vhalf
  let result = result - 1024
end

* Power of both supplies and the logic over one row with conversion, latch strobed at 10 MHz
let tp2 = t0 + tperiodc
let pcore = -v(vdd) * i(vdd)
let ppix = -v(vddpix) * i(vddpix)
let plogic = v(vddlogic) * i(vlogic)
meas tran power_core avg pcore from = $&t0 to = $&tp2
meas tran power_pixel avg ppix from = $&t0 to = $&tp2
meas tran power_logic avg plogic from = $&t0 to = $&tp2
let power_row_uw = 1e6 * (power_core + power_pixel)
let logic_power_uw = 1e6 * power_logic

let power_uw = power_row_uw + logic_power_uw

print code
print vos_trimmed_mv
print column_step_mv
print gain
print result
print power_row_uw
print logic_power_uw
print power_uw
.endc
.end
