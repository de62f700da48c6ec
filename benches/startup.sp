* KAYCOL bias start-up after a supply ramp
.include include/code.inc
.param tramp = 10u
.param tend = 60u
.csparam trampc = {tramp}
.csparam tendc = {tend}

* Supplies ramp from zero over 10 us
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddpix vddpix 0 pwl(0 0 {tramp} {vddpix})
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 1k

* Core as a follower, bias copy into the column sink
xcore vdd 0 vcm out out cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol ibcmp kaycol_core
cload out 0 2p
vsense ibcol ibcol_load 0
xload col ibcol_load vddpix 0 kaycol_colload
vcol col_src 0 {vddpix - 1.6}
rcol col_src col 2k

.control
set num_threads = 1
tran 10n $&tendc 0 20n

* Final bias copy and the last exit from its 2% band
let ibias = i(vsense)
meas tran ifinal avg ibias from=50u to=60u
let ihigh = 1.02 * ifinal
let ilow = 0.98 * ifinal
let t_above = 0
let t_below = 0
meas tran t_above when ibias = $&ihigh cross = last
meas tran t_below when ibias = $&ilow cross = last
let tlast = trampc
if t_above > tlast
  let tlast = t_above
end
if t_below > tlast
  let tlast = t_below
end
let settle_us = 1e6 * (tlast - trampc)
let ibcol_ua = 1e6 * ifinal

* A bias that never started has no final value to settle to
if ifinal < 0.5u
  echo "bias did not start: IBCOL is $&ibcol_ua uA at the end of the run"
  let settle_us = 1e6 * (tendc - trampc)
end
print ibcol_ua
print settle_us
.endc
.end
