* KAYCOL calibration trial for the model
.include ../include/code.inc
.include ../include/gain.inc
.param vcolumn = {vddpix - 1.6}
.csparam vddc = {vdd}

* Supplies and references
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 1k
vvref vref_src 0 {vdd / 2}
rvref vref_src vref 1k
vibcol ibcol 0 1.1
cload out 0 2p

* Calibration: Scol and Srst open, Scal holds INN at VCM
vcolumn col 0 {vcolumn}
vscol scol 0 0
vscolb scolb 0 {vddpix}
vsrst srst 0 0

* Sampler and core, open loop, with the input source at INP
vtrial inp vcm dc 0 ac 0
xsamp vdd vddpix 0 col inn out vcm scol scolb srst cal gain kaycol_sampler
xcore vdd 0 inp inn out cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol ibcmp kaycol_core

.control
set num_threads = 1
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
let d_lo = {$opplot}.d
alter vtrial dc = $&hi
op
let d = v(out) - v(vref)
set opplot = $curplot
setplot const
let d_hi = {$opplot}.d
if d_lo * d_hi > 0
  echo "calibration: OUT does not cross VREF for inputs within 30 mV"
  quit 1
end
let n = 0
let mid = 0
let dmid = 0
while n < 26
  let mid = (lo + hi) / 2
  alter vtrial dc = $&mid
  op
  let d = v(out) - v(vref)
  set opplot = $curplot
  setplot const
  let dmid = {$opplot}.d
  destroy $opplot
  if dmid * d_lo > 0
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
let out_trial_mv = 1e3 * dmid
print out_trial_mv

* Open-loop pole there
alter vtrial acmag = 1
ac dec 40 1 100meg
let h = mag(v(out))
let hpole = h[0] / sqrt(2)
meas ac f_pole when h = hpole fall = 1
let tau_trial_us = 1e6 / (2 * pi * f_pole)
print tau_trial_us
.endc
.end
