* KAYCOL channel readout with calibration
.include ../spice/kaycol_channel.spice
.include models/kaycol_photodiode.spice
.include ../build/flow/kaycol_trimlogic_gates.spice
.include include/refs.inc
.include include/gain.inc
.include include/row.inc
.include include/calclock.inc
.param tramp = 10u
.param tcal0 = 25u
.param tsettle = {tcal0 + 6 * tclk + 5u}
.param trow = {tsettle + 20u}
.csparam tsettlec = {tsettle}
.csparam trowc = {trow}
.csparam tend = {trow + 21.7u}
.csparam vddc = {vdd}
.csparam vstepnomc = {vstepnom}

* Supplies ramp from zero, so the bias starts as at power-up
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddpix vddpix 0 pwl(0 0 {tramp} {vddpix})

* Reset switch opens for the search and closes after it
vsrst srst_src 0 pwl(0 {vdd} {tcal0 - 1u} {vdd} {tcal0 - 1u + 5n} 0 {tsettle} 0 {tsettle + 5n} {vdd}
+ {trow + 1.55u} {vdd} {trow + 1.55u + 2n} 0)
rsrst srst_src srst 200

* Search clock, then the row strobe at 10 MHz
vclkrow clkrow clkcal pulse(0 {vdd} {trow} 1n 1n 49n 100n)
rclk clkrow clk 200

* Logic reset and start
vrstn rstn_src 0 pwl(0 0 15u 0 15.005u {vdd})
rrstn rstn_src rstn 1k
vstart start_src 0 pwl(0 0 18u 0 18.005u {vdd})
rstart start_src start 1k

* Whole channel and the routed trim logic on its own supply source
xch vdd vddpix 0 pd tx rstb sel pix col vcm vref scol scolb srst cal clk
+ s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 q out gain kaycol_channel
vlogic vdd vddlogic 0
xlogic clk rstn start q s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 cal done vddlogic 0 kaycol_trimlogic_gates

.control
set num_threads = 1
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

* Power of both supplies through the row, latch strobed at 10 MHz
let tp1 = t0 + 0.05u
let tp2 = t0 + 4.95u
let pcore = -v(vdd) * i(vdd)
let ppix = -v(vddpix) * i(vddpix)
let plogic = v(vddlogic) * i(vlogic)
meas tran power_core avg pcore from = $&tp1 to = $&tp2
meas tran power_pixel avg ppix from = $&tp1 to = $&tp2
meas tran power_logic avg plogic from = $&tp1 to = $&tp2
let power_uw = 1e6 * (power_core + power_pixel)
let logic_power_uw = 1e6 * power_logic

* Keep the row for the datasheet
let row_out = v(out)
let row_col = v(col)
wrdata channel_row.txt row_out row_col

print code
print vos_trimmed_mv
print column_step_mv
print gain
print power_uw
print logic_power_uw
.endc
.end
