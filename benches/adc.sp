* KAYCOL conversion of one row
.include ../spice/kaycol_column.spice
.include ../spice/kaycol_channel.spice
.include models/kaycol_photodiode.spice
.include models/kaycol_count_cosim.spice
.include include/code.inc
.include include/refs.inc
.include include/gain.inc
.include include/rowclock.inc
.param trow = 5u
* signal 0 holds TX low; 1 transfers the full 0.25 V step
.param signal = 1
.param txon = {signal > 0.5 ? 1 : 0}
.param qscale = {signal}
.param trow2 = 1
.include include/ramp.inc
.include include/convrow.inc
* Bench photodiode, charge of the full step scaled by qscale
xpd pd 0 kaycol_photodiode area = 1 perim = 4 qsig = {qscale * 1.98e-15}
+ tstart = {trow + 0.45u} tstop = {trow + 1.45u}
.csparam trowc = {trow}
.csparam txonc = {txon}
.csparam vddc = {vdd}

* Supplies
vsrstadj srst_adj 0 0
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}

* Whole channel at code 0
xch vdd vddpix 0 pd tx rstb sel pix col vcm vref scol scolb srst cal clk
+ s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 q out gain ramp az cmp kaycol_channel

* Counter, co-simulated, with the logic input's load on CMP
vrstn rstn_src 0 pwl(0 0 1u 0 1.005u {vdd})
rrstn rstn_src rstn 1k
xcount cclken rstn run up cmp d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 vdd 0 kaycol_count_cosim
ccmp cmp 0 7f

.control
set num_threads = 1
let t0 = trowc
let tend = t0 + 14.5u
tran 1n $&tend 0 5n
let vhalf = vddc / 2

* Comparator's auto-zero levels at its ports
let taz = t0 + 1.45u
meas tran out_az find v(out) at = $&taz
meas tran ramp_az find v(ramp) at = $&taz

* Ideal trips, where OUT and the ramp bring the summing gate back to its auto-zero level
let tres = t0 + 1.6u
let tsig = t0 + 4.0u
let trip = v(out) - out_az + v(ramp) - ramp_az
meas tran ideal_reset when trip = 0 fall = 1 from = $&tres
meas tran ideal_signal when trip = 0 fall = 1 from = $&tsig

* Comparator edges, interpolated
meas tran edge_reset when v(cmp) = $&vhalf rise = 1 from = $&tres
meas tran edge_signal when v(cmp) = $&vhalf rise = 1 from = $&tsig
let delay_reset_ns = 1e9 * (edge_reset - ideal_reset)
let delay_signal_ns = 1e9 * (edge_signal - ideal_signal)
let skew_signed_counts = (delay_signal_ns - delay_reset_ns) / 10
let skew_counts = abs(skew_signed_counts)
let result_fine = 1e8 * ((edge_signal - tsig) - (edge_reset - tres))

* Result held by the counter
let tread = t0 + 14.4u
let result = 0
let weight = 1
foreach bit d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
  meas tran l$bit find v($bit) at = $&tread
  if l$bit > vhalf
    let result = result + weight
  end
  let weight = 2 * weight
end
meas tran ld10 find v(d10) at = $&tread
if ld10 > vhalf
  let result = result - 1024
end

* Column step at TX and the photodiode's lowest level
let tb1 = t0 + 2.35u
let tb2 = t0 + 2.45u
let ta1 = t0 + 3.85u
let ta2 = t0 + 3.95u
meas tran col_before avg v(col) from = $&tb1 to = $&tb2
meas tran col_after avg v(col) from = $&ta1 to = $&ta2
let column_step_mv = 1e3 * (col_before - col_after)
let tpd = t0 + 0.45u
meas tran pd_min_v min v(pd) from = $&tpd to = $&tend
print pd_min_v column_step_mv
if pd_min_v < 0
  echo "pixel: the photodiode went below 0 V"
  quit 1
end
if txonc > 0.5
  if column_step_mv < 237.5
    echo "pixel: the column step is more than 5% short of 250 mV"
    quit 1
  end
end

* Power of the comparator's row is in the channel bench; print the conversion here
print out_az ramp_az delay_reset_ns delay_signal_ns skew_signed_counts skew_counts
print result_fine result
.endc
.end
