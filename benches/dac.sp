* KAYCOL trim DAC sweep
.include include/code.inc
.csparam vddc = {vdd}

* Supply and common mode
vdd vdd 0 {vdd}
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 1k

* Core as a follower at VCM
xcore vdd 0 vcm out out cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol ibcmp kaycol_core
cload out 0 2p

* Bias copy into a source at the column load's diode level
vibcol ibcol 0 1.1

.control
set num_threads = 1
let vos = vector(64)
let k = -32
while k < 32

* Decode k into segments and binary units
  let c = k + 32
  let seg = floor(c / 8)
  let bin = c - 8 * seg
  let level = 0
  if seg >= 1
    let level = vddc
  end
  alter vs1 dc = $&level
  let level = 0
  if seg >= 2
    let level = vddc
  end
  alter vs2 dc = $&level
  let level = 0
  if seg >= 3
    let level = vddc
  end
  alter vs3 dc = $&level
  let level = 0
  if seg >= 4
    let level = vddc
  end
  alter vs4 dc = $&level
  let level = 0
  if seg >= 5
    let level = vddc
  end
  alter vs5 dc = $&level
  let level = 0
  if seg >= 6
    let level = vddc
  end
  alter vs6 dc = $&level
  let level = 0
  if seg >= 7
    let level = vddc
  end
  alter vs7 dc = $&level
  let level = (bin - 2 * floor(bin / 2)) * vddc
  alter vb0 dc = $&level
  let level = (floor(bin / 2) - 2 * floor(bin / 4)) * vddc
  alter vb1 dc = $&level
  let level = floor(bin / 4) * vddc
  alter vb2 dc = $&level

* Take the offset at this code
  op
  let vos[c] = v(out) - v(vcm)
  destroy
  let k = k + 1
end

* Range about the mid-point and largest step
let mid = (vos[32] + vos[31]) / 2
let upper = vos[63] - mid
let lower = mid - vos[0]
let range_mv = 1e3 * upper
if lower < upper
  let range_mv = 1e3 * lower
end
let step_mv = 0
let j = 0
while j < 63
  let step = 1e3 * abs(vos[j + 1] - vos[j])
  if step > step_mv
    let step_mv = step
  end
  let j = j + 1
end
let vos_mid_mv = 1e3 * mid
let vos_low_mv = 1e3 * vos[0]
let vos_high_mv = 1e3 * vos[63]
print vos_low_mv vos_mid_mv vos_high_mv

* Keep the transfer for the datasheet
let codes = vector(64) - 32
setscale codes
wrdata dac_transfer.txt vos
print range_mv
print step_mv
.endc
.end
