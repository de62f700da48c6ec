* KAYCOL core DC transfer for the model
.include ../include/code.inc
.csparam vddc = {vdd}

* Supply, common mode and bias copy
vdd vdd 0 {vdd}
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 1k
vibcol ibcol 0 1.1

* Core with INP at VCM and OUT shifted onto INN
xcore vdd 0 vcm inn out cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol ibcmp kaycol_core
vshift out inn dc 0
cload out 0 2p

.control
set num_threads = 1

* Sweep OUT over the whole swing
let top = vddc - 0.4
dc vshift -0.33 $&top 20m
let vin = v(vcm) - v(inn)
let vout = v(out)
wrdata transfer.txt vout vin
destroy

* Offset with and without the half-step unit, codes -1 and 0
alter vshift dc = 0
let vos_cal = vector(2)
let vos_plain = vector(2)
let j = 0
while j < 2
  let level = j * vddc
  alter vb0 dc = $&level
  alter vb1 dc = $&level
  alter vb2 dc = $&level
  let seglevel = (1 - j) * vddc
  alter vs4 dc = $&seglevel
  alter vcal dc = 0
  op
  let vos_plain[j] = v(out) - v(vcm)
  destroy
  alter vcal dc = $&vddc
  op
  let vos_cal[j] = v(out) - v(vcm)
  destroy
  let j = j + 1
end
let half_step_mv = 1e3 * mean(vos_plain - vos_cal)
print half_step_mv
.endc
.end
