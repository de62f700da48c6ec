* KAYCOL loop gain at the core output
.include include/code.inc
.include include/refs.inc
.include include/gain.inc
.include include/ramp_idle.inc
.param vcolumn = {vddpix - 1.6}
.param vshift = 0
.csparam vshiftc = {vshift}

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
vtrial inp vcm dc 0 ac 0
xsamp vdd vddpix 0 col inn out vcm scol scolb srst cal gain kaycol_sampler
xcore vdd 0 inp inn outc cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol ibcmp kaycol_core
xlatch vdd 0 clk out vref q qb kaycol_latch

* Comparator on OUT in auto-zero, its coupling capacitor beside the 2 pF
xcomp vdd 0 out ramp az ibcmp cmp kaycol_sscomp
xload colsink ibcol vddpix 0 kaycol_colload
vsink colsink 0 {vcolumn}

* Close OUT to INN at DC only, opened for the calibration trial
* vshift moves OUT above INN in the amplify phase, to take the margin across the output span.
ldc out ldcn 1g
vshift ldcn ldcm dc 0
rldc ldcm inn 1

* Hold OUT at AC ground for the tracking figures
chold out 0 1e-18

* Reference capacitor of Cc's size, for the nulling resistance
vcref cref 0 dc 0 ac 0
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17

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
alter vshift dc = $&vshiftc
op
let out_amp[0] = v(out)
let out_op_mv = 1e3 * (out_amp - v(vcm))
print out_op_mv
if abs(out_amp - out_reset - vshiftc) > 10m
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
alter vshift dc = 0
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

* Open-loop gain at the reset-phase operating point
let a0_db = db(loopmag[0])
print a0_db

* Tracking of the nulling device, OUT held at AC ground and INP driven
* Rz comes from the TRA to NZ time constant over the reference capacitor, because the
* current into OUT also carries M6's response to VBP, which couples to TRA in the layout.
alter vprobe acmag = 0
alter iprobe acmag = 0
alter chold capacitance = 1
alter vtrial acmag = 1
ac lin 1 100 100
let gm7 = abs(real(i(vprobe) / v(xcore.tra)))
set lowplot = $curplot
alter vcref acmag = 1
ac lin 1 10meg 10meg
let w = 2 * pi * 1e7
let tau_z = imag(v(xcore.tra) / v(xcore.xota.nz)) / w
let cc = abs(imag(i(vcref))) / w
let rz = tau_z / cc
let gm7_ms = 1e3 * {$lowplot}.gm7
let rz_kohm = 1e-3 * rz
let cc_pf = 1e12 * cc
let rz_gm7 = rz * {$lowplot}.gm7
print gm7_ms
print rz_kohm
print cc_pf
print rz_gm7
alter vtrial acmag = 0
alter vcref acmag = 0
alter chold capacitance = 1e-18

* Calibration trial: open loop, inputs at VCM, CAL high
alter rldc resistance = 1e15
alter vsrst dc = 0
alter vcal dc = $&vddc

* Find the input that puts OUT at VREF, keeping the search in the const plot
setplot const
let lo = -30m
let hi = 30m
alter vtrial dc = $&lo
op
let d = v(out) - v(vref)
set opplot = $curplot
setplot const
let out_lo = {$opplot}.d
alter vtrial dc = $&hi
op
let d = v(out) - v(vref)
set opplot = $curplot
setplot const
let out_hi = {$opplot}.d
if out_lo * out_hi > 0
  echo "calibration: OUT does not cross VREF for inputs within 30 mV"
  quit 1
end
let n = 0
let mid = 0
while n < 26
  let mid = (lo + hi) / 2
  alter vtrial dc = $&mid
  op
  let d = v(out) - v(vref)
  set opplot = $curplot
  setplot const
  let dmid = {$opplot}.d
  if dmid * out_lo > 0
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
let out_trial_mv = 1e3 * dmid
let vin_trial_mv = 1e3 * mid
print vin_trial_mv out_trial_mv
if abs(out_trial_mv) > 20
  echo "calibration: OUT did not settle near VREF"
  quit 1
end

* Open-loop pole at that point and the trial's decision error
alter vtrial acmag = 1
ac dec 40 1 100meg
let h = mag(v(out))
let a0_trial = h[0]
let hpole = a0_trial / sqrt(2)
meas ac f_pole when h = hpole fall = 1
let tau_trial_us = 1e6 / (2 * pi * f_pole)
let a0_trial_db = db(a0_trial)
let trial_ratio = ttrial / (1e-6 * tau_trial_us)
let left = exp(-trial_ratio)
let decision_error_uv = 1e6 * (vddc / 2) * left / ((1 - left) * a0_trial)
print a0_trial_db
print tau_trial_us
print trial_ratio
print decision_error_uv
.endc
.end
