* KAYCOL conversion result against supply ripple
.include ../spice/kaycol_column.spice
.include ../spice/kaycol_channel.spice
.include models/kaycol_photodiode.spice
.include include/code.inc
.include include/gain.inc
.include include/rowclock.inc
.param trow = 2u
.param trow2 = 1
.include include/ramp.inc
* supply 0 ripples VDD, 1 ripples VDDPIX; signal 0 holds TX low, 1 transfers the full step
.param supply = 0
.param freq = 1e4
.param signal = 1
.param txon = {signal > 0.5 ? 1 : 0}
.param qscale = {signal}
.include include/convrow.inc
.param ripple = 10m
.param vdd_ripple = {supply < 0.5 ? ripple : 0}
.param vddpix_ripple = {supply > 0.5 ? ripple : 0}
.csparam trowc = {trow}
.csparam signalc = {signal}
.csparam vddc = {vdd}

* One column with its own supplies, wire, load, ramp line and photodiode
.subckt ripple_column VDDC VDDPIXC RAMPSRC TX RSTB SEL SCOL SCOLB SRST CAL CLK VCM VREF GAIN AZ CMP
+ S1 S2 S3 S4 S5 S6 S7 B0 B1 B2
xpd PD 0 kaycol_photodiode area = 1 perim = 4 qsig = {qscale * 1.98e-15}
+ tstart = {trow + 0.45u} tstop = {trow + 1.45u}
xch VDDC VDDPIXC 0 PD TX RSTB SEL PIX COL VCM VREF SCOL SCOLB SRST CAL CLK
+ S1 S2 S3 S4 S5 S6 S7 B0 B1 B2 Q OUT GAIN RAMP AZ CMP kaycol_channel
ccmp CMP 0 7f
cload OUT 0 2p
rw1 PIX CW1 500
cw1 CW1 0 0.5p
rw2 CW1 CW2 500
cw2 CW2 0 0.5p
rw3 CW2 CW3 500
cw3 CW3 0 0.5p
rw4 CW3 COL 500
cw4 COL 0 0.5p
rdrv RAMPSRC RL0 100
rl1 RL0 RL1 500
cl1 RL1 0 0.5p
rl2 RL1 RL2 500
cl2 RL2 0 0.5p
rl3 RL2 RL3 500
cl3 RL3 0 0.5p
rl4 RL3 RAMP 500
cl4 RAMP 0 0.5p
.ends

* Quiet supplies and references for the column without ripple
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}
vsrstadj srst_adj 0 0
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 1k
vvref vref_src 0 {vdd / 2}
rvref vref_src vref 1k

* Ripple at phases 0, 90, 180 and 270 degrees at the row's start
vdd1 vdd1 0 sin({vdd} {vdd_ripple} {freq} 0 0 {-360 * freq * trow})
vdd2 vdd2 0 sin({vdd} {vdd_ripple} {freq} 0 0 {90 - 360 * freq * trow})
vdd3 vdd3 0 sin({vdd} {vdd_ripple} {freq} 0 0 {180 - 360 * freq * trow})
vdd4 vdd4 0 sin({vdd} {vdd_ripple} {freq} 0 0 {270 - 360 * freq * trow})
vpix1 vddpix1 0 sin({vddpix} {vddpix_ripple} {freq} 0 0 {-360 * freq * trow})
vpix2 vddpix2 0 sin({vddpix} {vddpix_ripple} {freq} 0 0 {90 - 360 * freq * trow})
vpix3 vddpix3 0 sin({vddpix} {vddpix_ripple} {freq} 0 0 {180 - 360 * freq * trow})
vpix4 vddpix4 0 sin({vddpix} {vddpix_ripple} {freq} 0 0 {270 - 360 * freq * trow})

* Five columns at code 0 on one ramp
xc0 vdd vddpix ramp_src tx rstb sel scol scolb srst cal clk vcm vref gain az cmp0
+ s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ripple_column
xc1 vdd1 vddpix1 ramp_src tx rstb sel scol scolb srst cal clk vcm vref gain az cmp1
+ s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ripple_column
xc2 vdd2 vddpix2 ramp_src tx rstb sel scol scolb srst cal clk vcm vref gain az cmp2
+ s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ripple_column
xc3 vdd3 vddpix3 ramp_src tx rstb sel scol scolb srst cal clk vcm vref gain az cmp3
+ s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ripple_column
xc4 vdd4 vddpix4 ramp_src tx rstb sel scol scolb srst cal clk vcm vref gain az cmp4
+ s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ripple_column

.control
set num_threads = 1
* End the run after the signal conversion's trip, 0.3 us into its ramp with no signal, 9.7 us at full scale
let t0 = trowc
let tend = t0 + 4.6u
if signalc > 0.5
  let tend = t0 + 14u
end
tran 1n $&tend 0 5n
let vhalf = vddc / 2
let tres = t0 + 1.6u
let tsig = t0 + 4.0u

* Result of each column from its interpolated comparator edges, in counts
foreach k 0 1 2 3 4
  meas tran reset$k when v(cmp$k) = $&vhalf rise = 1 from = $&tres
  meas tran signal$k when v(cmp$k) = $&vhalf rise = 1 from = $&tsig
  let fine$k = 1e8 * ((signal$k - tsig) - (reset$k - tres))
end

* Change against the column without ripple, worst of the four phases
let change0 = fine1 - fine0
let change90 = fine2 - fine0
let change180 = fine3 - fine0
let change270 = fine4 - fine0
let supply_counts = abs(change0)
foreach change change90 change180 change270
  if abs($change) > supply_counts
    let supply_counts = abs($change)
  end
end
print fine0 change0 change90 change180 change270
print supply_counts
.endc
.end
