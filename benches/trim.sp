* KAYCOL trim search and loop offset
.include include/code.inc
.include include/calclock.inc
.include models/kaycol_trimlogic_cosim.spice
.include include/gain.inc
.param tcal0 = 25u
.param tsettle = {tcal0 + 6 * tclk + 5u}
.param tforce = {tsettle + 40u}
.param tphase = 20u
.param tend = {tforce + 4 * tphase + 1u}
.param rcode = 1t
.csparam tforcec = {tforce}
.csparam tphasec = {tphase}
.csparam tendc = {tend}

* Supplies and references
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 1k
vvref vref_src 0 {vdd / 2}
rvref vref_src vref 1k
cload out 0 2p

* Column held off by Scol
vcolumn col_src 0 {vddpix - 1.6}
rcolumn col_src col 2k
vscol scol 0 0
vscolb scolb 0 {vddpix}

* Reset switch opens for the search and closes after it
vsrst srst_src 0 pwl(0 {vdd} {tcal0 - 1u} {vdd} {tcal0 - 1u + 5n} 0 {tsettle} 0 {tsettle + 5n} {vdd})
rsrst srst_src srst 200

* Logic reset, start and clock
vrstn rstn_src 0 pwl(0 0 5u 0 5.005u {vdd})
rrstn rstn_src rstn 1k
vstart start_src 0 pwl(0 0 10u 0 10.005u {vdd})
rstart start_src start 1k
rclk clkcal clk 200

* Sampler, core, latch and the search
xsamp vdd vddpix 0 col inn out vcm scol scolb srst cal gain kaycol_sampler
xcore vdd 0 vcm inn out cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol ibcmp kaycol_core
xlatch vdd 0 clk out vref q qb kaycol_latch
xsink colsink ibcol vddpix 0 kaycol_colload
vsink colsink 0 {vddpix - 1.6}
xlogic clk rstn start q ls1 ls2 ls3 ls4 ls5 ls6 ls7 lb0 lb1 lb2 lcal done vdd 0 kaycol_trimlogic_cosim

* Bench selector between the search and forced codes
rl1 ls1 s1 1
rl2 ls2 s2 1
rl3 ls3 s3 1
rl4 ls4 s4 1
rl5 ls5 s5 1
rl6 ls6 s6 1
rl7 ls7 s7 1
rlb0 lb0 b0 1
rlb1 lb1 b1 1
rlb2 lb2 b2 1
rlcal lcal cal 1

.control
set num_threads = 1
let vddc = @vdd[dc]
let vhalf = vddc / 2

* Search, then hold at the first forced phase
let tnext = tforcec
stop when time > $&tnext
tran 20n $&tendc 0 2u

* Offset at the code found, in unity feedback
let tm1 = tforcec - 10u
let vdiff = v(out) - v(vcm)
meas tran vos_found avg vdiff from = $&tm1 to = $&tforcec
let last = length(time) - 1
let units = 0
foreach bit s1 s2 s3 s4 s5 s6 s7
  if v($bit)[last] > vhalf
    let units = units + 8
  end
end
if v(b0)[last] > vhalf
  let units = units + 1
end
if v(b1)[last] > vhalf
  let units = units + 2
end
if v(b2)[last] > vhalf
  let units = units + 4
end
if v(cal)[last] > vhalf
  echo "search: CAL is still high at the end"
  quit 1
end
if v(done)[last] < vhalf
  echo "search: DONE never rose"
  quit 1
end
let code = units - 32

* Hand the core inputs from the search to the bench sources
foreach resistor rl1 rl2 rl3 rl4 rl5 rl6 rl7 rlb0 rlb1 rlb2 rlcal
  alter $resistor resistance = 1t
end
foreach resistor rs1 rs2 rs3 rs4 rs5 rs6 rs7 rb0 rb1 rb2 rcal
  alter $resistor resistance = 1
end
alter vcal dc = 0

* Forced codes in turn, on the same mismatch sample
let vos_forced = vector(4)
let forced = vector(4)
let forced[0] = 0
let forced[1] = -1
let forced[2] = 31
let forced[3] = -32
let n = 0
while n < 4
  let c = forced[n] + 32
  let seg = floor(c / 8)
  let bin = c - 8 * seg
  let i = 1
  foreach source vs1 vs2 vs3 vs4 vs5 vs6 vs7
    let level = 0
    if seg >= i
      let level = vddc
    end
    alter $source dc = $&level
    let i = i + 1
  end
  let level = (bin - 2 * floor(bin / 2)) * vddc
  alter vb0 dc = $&level
  let level = (floor(bin / 2) - 2 * floor(bin / 4)) * vddc
  alter vb1 dc = $&level
  let level = floor(bin / 4) * vddc
  alter vb2 dc = $&level
  let tnext = tnext + tphasec
  delete all
  stop when time > $&tnext
  resume
  let last = length(time) - 1
  let first = last
  while time[first] > tnext - 5u
    let first = first - 1
  end
  let vos_forced[n] = mean(v(out)[first,last] - v(vcm)[first,last])
  let n = n + 1
end

* Offsets at the found code, before trim, and the range margin
let vos_trimmed_mv = 1e3 * abs(vos_found)
let vos_untrimmed_mv = 1e3 * abs(vos_forced[0] + vos_forced[1]) / 2
let vos_before_mv = 1e3 * (vos_forced[0] + vos_forced[1]) / 2
let range_margin_mv = 1e3 * vos_forced[2]
if -vos_forced[3] < vos_forced[2]
  let range_margin_mv = -1e3 * vos_forced[3]
end
let vos_k0_mv = 1e3 * vos_forced[0]
let vos_km1_mv = 1e3 * vos_forced[1]
let vos_k31_mv = 1e3 * vos_forced[2]
let vos_km32_mv = 1e3 * vos_forced[3]
print vos_k0_mv vos_km1_mv vos_k31_mv vos_km32_mv
print code
print vos_trimmed_mv
print vos_untrimmed_mv
print vos_before_mv
print range_margin_mv
.endc
.end
