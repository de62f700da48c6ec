* KAYCOL column memory of the previous row
.include ../spice/kaycol_column.spice
.include ../spice/kaycol_channel.spice
.include models/kaycol_photodiode.spice
.include include/code.inc
.include include/gain.inc
.include include/rowclock.inc
.include include/ramp_idle.inc
.param trow = 5u
.param trowb = {trow + 5u}
.csparam trowc = {trow}
.csparam trowbc = {trowb}
.csparam tend = {trowb + 21.7u}

* Column wire, 2 kOhm and 2 pF for 1,000 rows
.subckt column_wire PIX COL
rw1 PIX cw1 500
cw1 cw1 0 0.5p
rw2 cw1 cw2 500
cw2 cw2 0 0.5p
rw3 cw2 cw3 500
cw3 cw3 0 0.5p
rw4 cw3 COL 500
cw4 COL 0 0.5p
.ends column_wire

* Supplies and references
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 1k
vvref vref_src 0 {vdd / 2}
rvref vref_src vref 1k

* Each copy takes the timing through its own resistors, so that neither copy's kickback reaches the other
rclk2 clk_src clk2 200

* Pixel A: read in the first row, held in reset after it
vsela sela_src 0 pwl(0 {vddpix} {trowb} {vddpix} {trowb + 2n} 0)
rsela1 sela_src sela1 200
rsela2 sela_src sela2 200
vrstba rstba_src 0 pwl(0 0 {trow + 1u} 0 {trow + 1u + 2n} {vddpix} {trowb} {vddpix} {trowb + 2n} 0)
rrstba1 rstba_src rstba1 200
rrstba2 rstba_src rstba2 200
vtxa txa_src 0 pwl(0 0 {trow + 0.2u} 0 {trow + 0.2u + 2n} {vddpix} {trow + 0.4u} {vddpix} {trow + 0.4u + 2n} 0
+ {trow + 1.6u} 0 {trow + 1.6u + 2n} {vddpix} {trow + 1.8u} {vddpix} {trow + 1.8u + 2n} 0)
rtxa1 txa_src txa1 200
rtxa2 txa_src txa2 200

* Pixel B: held in reset until its own row
vselb selb_src 0 pwl(0 0 {trowb} 0 {trowb + 2n} {vddpix})
rselb1 selb_src selb1 200
rselb2 selb_src selb2 200
vrstbb rstbb_src 0 pwl(0 0 {trowb + 1u} 0 {trowb + 1u + 2n} {vddpix})
rrstbb1 rstbb_src rstbb1 200
rrstbb2 rstbb_src rstbb2 200
vtxb txb_src 0 pwl(0 0 {trowb + 0.2u} 0 {trowb + 0.2u + 2n} {vddpix} {trowb + 0.4u} {vddpix} {trowb + 0.4u + 2n} 0
+ {trowb + 1.6u} 0 {trowb + 1.6u + 2n} {vddpix} {trowb + 1.8u} {vddpix} {trowb + 1.8u + 2n} 0)
rtxb1 txb_src txb1 200
rtxb2 txb_src txb2 200

* Column switch from the first row, reset closed at each row's start
vscol scol_src 0 pwl(0 0 {trow} 0 {trow + 2n} {vddpix})
rscol1 scol_src scol1 200
rscol2 scol_src scol2 200
vscolb scolb_src 0 pwl(0 {vddpix} {trow} {vddpix} {trow + 2n} 0)
rscolb1 scolb_src scolb1 200
rscolb2 scolb_src scolb2 200
vsrst srst_src 0 pwl(0 {vdd} {trow + 1.55u} {vdd} {trow + 1.55u + 2n} 0
+ {trowb} 0 {trowb + 2n} {vdd} {trowb + 1.55u} {vdd} {trowb + 1.55u + 2n} 0)
rsrst1 srst_src srst1 200
rsrst2 srst_src srst2 200

* Copy 1: pixel A bright, 1.98 fC for the 0.25 V step
xpda1 pda1 0 kaycol_photodiode area = 1 perim = 4 qsig = 1.98e-15 tstart = {trow + 0.45u} tstop = {trow + 1.45u}
xpdb1 pdb1 0 kaycol_photodiode area = 1 perim = 4 qsig = 0
xpixb1 vddpix 0 pdb1 txb1 rstbb1 selb1 pix1 kaycol_pixel
xwire1 pix1 col1 column_wire
xch1 vdd vddpix 0 pda1 txa1 rstba1 sela1 pix1 col1 vcm vref scol1 scolb1 srst1 cal clk
+ s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 q1 out1 gain ramp az cmp1 kaycol_channel
cload1 out1 0 2p

* Copy 2: pixel A dark
xpda2 pda2 0 kaycol_photodiode area = 1 perim = 4 qsig = 0
xpdb2 pdb2 0 kaycol_photodiode area = 1 perim = 4 qsig = 0
xpixb2 vddpix 0 pdb2 txb2 rstbb2 selb2 pix2 kaycol_pixel
xwire2 pix2 col2 column_wire
xch2 vdd vddpix 0 pda2 txa2 rstba2 sela2 pix2 col2 vcm vref scol2 scolb2 srst2 cal clk2
+ s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 q2 out2 gain ramp az cmp2 kaycol_channel
cload2 out2 0 2p

.control
set num_threads = 1
tran 1n $&tend 0 5n
let ta = trowc
let tb = trowbc

* Row A: one strobe period before TX, and at the reading instant
let ta1 = ta + 1.555u
let ta2 = ta + 1.595u
let ta3 = ta + 4.45u
let ta4 = ta + 4.55u
meas tran col_a_before avg v(col1) from = $&ta1 to = $&ta2
meas tran col_a_after avg v(col1) from = $&ta3 to = $&ta4
let bright_column_step_mv = 1e3 * (col_a_before - col_a_after)

* Row B in both copies: before TX, and one strobe period 20 us after TX, where OUT has stopped
let tb1 = tb + 1.555u
let tb2 = tb + 1.595u
let tb3 = tb + 21.55u
let tb4 = tb + 21.65u
meas tran out1_before avg v(out1) from = $&tb1 to = $&tb2
meas tran out1_after avg v(out1) from = $&tb3 to = $&tb4
meas tran out2_before avg v(out2) from = $&tb1 to = $&tb2
meas tran out2_after avg v(out2) from = $&tb3 to = $&tb4
meas tran col_b_before avg v(col2) from = $&tb1 to = $&tb2
meas tran col_b_after avg v(col2) from = $&tb3 to = $&tb4
let step_after_bright_mv = 1e3 * (out1_after - out1_before)
let step_after_dark_mv = 1e3 * (out2_after - out2_before)
let row_memory_mv = abs(step_after_bright_mv - step_after_dark_mv)
let dark_step_mv = 1e3 * (col_b_before - col_b_after)

* Refuse a run whose photodiode clipped or whose bright step fell short
let tpa = ta + 0.45u
let tpb = tb + 0.45u
meas tran pda1_min min v(pda1) from = $&tpa to = $&tend
meas tran pda2_min min v(pda2) from = $&tpa to = $&tend
meas tran pdb1_min min v(pdb1) from = $&tpb to = $&tend
meas tran pdb2_min min v(pdb2) from = $&tpb to = $&tend
let pd_min_v = pda1_min
foreach low pda2_min pdb1_min pdb2_min
  if $low < pd_min_v
    let pd_min_v = $low
  end
end
print pd_min_v bright_column_step_mv
if pd_min_v < 0
  echo "memory: a photodiode went below 0 V"
  quit 1
end
if bright_column_step_mv < 237.5
  echo "memory: pixel A's column step is more than 5% short of 250 mV"
  quit 1
end

print step_after_bright_mv
print step_after_dark_mv
print row_memory_mv
print dark_step_mv
.endc
.end
