* KAYCOL conversion of column steps from a source
.include ../spice/kaycol_column.spice
.include models/kaycol_count_cosim.spice
.include include/code.inc
.include include/refs.inc
.include include/gain.inc
.include include/rowclock.inc
.param trow = 2u
.param trow2 = {trow + 14.5u}
.include include/ramp.inc
* mode 0: one row with no step; mode 1: rows of 0.05 V and 0.25 V steps
.param mode = 1
.param vcolumn = {vddpix - 1.6}
.param vstep1 = {mode > 0.5 ? 0.05 : 0}
.param vstep2 = 0.25
.csparam trowc = {trow}
.csparam trow2c = {trow2}
.csparam modec = {mode}
.csparam vddc = {vdd}

* Supplies
vsrstadj srst_adj 0 0
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}

* Column steps 2.45 us into each row, from a source into the wire
vpix pix_src 0 pwl(0 {vcolumn} {trow + 2.45u} {vcolumn} {trow + 2.47u} {vcolumn - vstep1}
+ {trow2 - 0.02u} {vcolumn - vstep1} {trow2} {vcolumn} {trow2 + 2.45u} {vcolumn}
+ {trow2 + 2.47u} {vcolumn - vstep2})
rpix pix_src pix 1
vscol scol 0 {vddpix}
vscolb scolb 0 0

* Column at code 0
xcol vdd vddpix 0 col vcm vref scol scolb srst cal clk s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 q out gain
+ ramp az cmp kaycol_column

* Counter, co-simulated, with the logic input's load on CMP
vrstn rstn_src 0 pwl(0 0 1u 0 1.005u {vdd})
rrstn rstn_src rstn 1k
xcount cclken rstn run up cmp d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 vdd 0 kaycol_count_cosim
ccmp cmp 0 7f

.control
set num_threads = 1
* With no step the signal conversion trips 0.3 us into its ramp, so that row ends at 4.6 us
let rows = 1
let t1 = trowc
let t2 = trow2c
let tend = t1 + 4.6u
if modec > 0.5
  let rows = 2
  let tend = t2 + 14.5u
end
tran 1n $&tend 0 5n
let vhalf = vddc / 2

* Each row: interpolated comparator edges and the ramps' starts, the counter's result, the column step
* The post script takes the result from the edges and the gain from the rows.
let row = 1
let start = t1
while row <= rows
  let tres$&row = start + 1.6u
  let tsig$&row = start + 4.0u
  let tres = start + 1.6u
  let tsig = start + 4.0u
  * An edge not found keeps 0, which the post script reads as no edge in its window
  let edge_reset$&row = 0
  let edge_signal$&row = 0
  meas tran edge_reset$&row when v(cmp) = $&vhalf rise = 1 from = $&tres
  meas tran edge_signal$&row when v(cmp) = $&vhalf rise = 1 from = $&tsig
  if rows < 2
    break
  end
  let tread = start + 14.4u
  let count = 0
  let weight = 1
  foreach bit d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
    meas tran l$bit$&row find v($bit) at = $&tread
    if l$bit$&row > vhalf
      let count = count + weight
    end
    let weight = 2 * weight
  end
  meas tran ld10$&row find v(d10) at = $&tread
  if ld10$&row > vhalf
    let count = count - 1024
  end
  let result$&row = count
  let tb1 = start + 2.35u
  let tb2 = start + 2.45u
  let ta1 = start + 3.85u
  let ta2 = start + 3.95u
  meas tran col_before$&row avg v(col) from = $&tb1 to = $&tb2
  meas tran col_after$&row avg v(col) from = $&ta1 to = $&ta2
  let step$&row = col_before$&row - col_after$&row
  let row = row + 1
  let start = t2
end

* Hand the rows to the post script
if rows > 1
  print tres1 tsig1 edge_reset1 edge_signal1 result1 step1 tres2 tsig2 edge_reset2 edge_signal2 result2 step2 > conv_rows.txt
else
  print tres1 tsig1 edge_reset1 edge_signal1 > conv_rows.txt
end
.endc
.end
