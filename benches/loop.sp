* KAYCOL loop gain at the core output
.include include/code.inc
.include include/refs.inc
.param vcolumn = {vddpix - 1.6}

* One calibration trial, half the 2 kHz clock period
.csparam ttrial = 250u

* Supplies and a quiet column
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}
vpix pix 0 {vcolumn}
vsrst srst 0 0
vscol scol 0 {vddpix}
vscolb scolb 0 0
vclk clk 0 0

* Sampler, core and latch with the loop broken at OUT
xsamp vdd vddpix 0 col inn out vcm scol scolb srst cal kaycol_sampler
xcore vdd 0 vcm inn outc cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol kaycol_core
xlatch vdd 0 clk out vref q qb kaycol_latch
xload colsink ibcol 0 kaycol_colload
vsink colsink 0 {vcolumn}

* Close OUT to INN at DC only
ldc out inn 1g

* Probe the loop at the core output
vprobe outc out dc 0 ac 0
iprobe 0 out dc 0 ac 0

.control
set num_threads = 1
let vddc = @vdd[dc]
let out_reset = 0
let out_amp = 0

* Offset in the reset phase, then the amplify operating point
alter vsrst dc = $&vddc
op
let out_reset[0] = v(out)
let vos_mv = 1e3 * (v(out) - v(vcm))
print vos_mv
alter vsrst dc = 0
op
let out_amp[0] = v(out)
let out_op_mv = 1e3 * (out_amp - v(vcm))
print out_op_mv
if abs(out_amp - out_reset) > 10m
  echo "operating point: OUT is not at VCM plus the offset, so the amplifier is not biased"
  quit 1
end

* Amplify phase: voltage, then current injection
alter vprobe acmag = 1
ac dec 20 10 10g
let tv = -v(outc) / v(out)
set injected = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 10g
let ti = -i(vprobe) / (i(vprobe) + 1)
let tv = {$injected}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopmag = mag(loop)
let loopphase = 180 / pi * ph(loop)
meas ac f_amp when loopmag = 1 fall = last
meas ac phase_amp find loopphase at = f_amp
let pm_deg = 180 + phase_amp
if pm_deg > 180
  let pm_deg = pm_deg - 360
end
let ugf_amp_mhz = f_amp / 1e6
wrdata loop_amplify.txt loopmag loopphase
print ugf_amp_mhz
print pm_deg

* Reset phase: unity feedback through Srst
alter iprobe acmag = 0
alter vsrst dc = $&vddc
op

* Replica bias of the nulling device
let vbc = v(xcore.vbc)
let vsd_feed = v(vdd) - v(xcore.vbc)
print vbc
print vsd_feed
if vbc > 1.40
  echo "replica: VBC is above 1.40 V, so the nulling device no longer tracks"
  quit 1
end
if vsd_feed < 0.15
  echo "replica: the PMOS that feeds VBC has less than 0.15 V, so it has left saturation"
  quit 1
end
alter vprobe acmag = 1
ac dec 20 10 10g
let tv = -v(outc) / v(out)
set injected = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 10g
let ti = -i(vprobe) / (i(vprobe) + 1)
let tv = {$injected}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopmag = mag(loop)
let loopphase = 180 / pi * ph(loop)
meas ac f_reset when loopmag = 1 fall = last
meas ac phase_reset find loopphase at = f_reset
let pm_reset_deg = 180 + phase_reset
if pm_reset_deg > 180
  let pm_reset_deg = pm_reset_deg - 360
end
let ugf_reset_mhz = f_reset / 1e6
wrdata loop_reset.txt loopmag loopphase
print ugf_reset_mhz
print pm_reset_deg

* Open-loop time constant against the calibration trial
let a0_db = db(loopmag[0])
let tau_ol_us = 1e6 * loopmag[0] / (2 * pi * f_reset)
let trial_ratio = ttrial / (1e-6 * tau_ol_us)
print a0_db
print tau_ol_us
print trial_ratio
if trial_ratio < 3
  echo "calibration: a trial is shorter than three open-loop time constants"
  quit 1
end
.endc
.end
