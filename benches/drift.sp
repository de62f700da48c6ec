* KAYCOL trimmed offset drift with temperature
.include include/code.inc
.include include/gain.inc
.csparam tcold = -40
.csparam thot = 85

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

* Close the reset switch, idle the latch
vsrst srst_src 0 {vdd}
rsrst srst_src srst 200
vclk clk_src 0 0
rclk clk_src clk 200

* Sampler, core, latch and column load in unity feedback
xsamp vdd vddpix 0 col inn out vcm scol scolb srst cal gain kaycol_sampler
xcore vdd 0 vcm inn out cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol ibcmp kaycol_core
xlatch vdd 0 clk out vref q qb kaycol_latch
xsink colsink ibcol vddpix 0 kaycol_colload
vsink colsink 0 {vddpix - 1.6}

.control
set num_threads = 1
let vddc = @vdd[dc]

* Keep offsets by code and the search state
let vos27 = vector(64)
let seen = vector(64) * 0
let vnow = 0
let kreq = 0
let lo = -33
let hi = 32
let neighbour = 0
let searching = 1

* Bisect for the first code at or above zero, then try the neighbours
* The ends -33 and 32 stand for codes below and above the range and are never simulated
while searching > 0
  if hi - lo > 1
    let kreq = floor((lo + hi) / 2)
  else
    let kreq = lo - 1 + neighbour
    let neighbour = neighbour + 1
  end
  let c = kreq + 32
  if c >= 0
    if c <= 63
      if seen[c] = 0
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
        op
        let vnow[0] = v(out) - v(vcm)
        destroy
        let vos27[c] = vnow
        let seen[c] = 1
      end
      if neighbour = 0
        if vos27[c] < 0
          let lo = kreq
        else
          let hi = kreq
        end
      end
    end
  end
  if neighbour > 3
    let searching = 0
  end
end

* Take the code nearest zero offset
let code27 = 99
let best = 1
let kreq = lo - 1
while kreq <= hi + 1
  let c = kreq + 32
  if c >= 0
    if c <= 63
      if abs(vos27[c]) < best
        let best = abs(vos27[c])
        let code27 = kreq
      end
    end
  end
  let kreq = kreq + 1
end
if code27 > 31
  echo "search: no code was simulated"
  quit 1
end

* Take the step upward, downward at the top
let kstep = code27 + 1
if code27 = 31
  let kstep = 30
end

* Take the code, its step and the ends at each temperature
* The corner's temperature comes first. option temp then sets every device's temperature
* for the next op, with the same figures as a run started at that temperature.
let codes = vector(4)
let codes[0] = code27
let codes[1] = kstep
let codes[2] = 31
let codes[3] = -32
let temps = vector(3)
let temps[1] = tcold
let temps[2] = thot
let vos_t = vector(12)
let n = 0
while n < 3
  if n > 0
    let tnow = temps[n]
    option temp = $&tnow
  end
  let j = 0
  while j < 4
    let c = codes[j] + 32
    if n = 0
      if seen[c] = 1
        let vos_t[j] = vos27[c]
      end
    end
    if n > 0 or seen[c] = 0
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
      op
      let vnow[0] = v(out) - v(vcm)
      destroy
      let vos_t[4 * n + j] = vnow
    end
    let j = j + 1
  end
  let n = n + 1
end

* Scale offsets and steps to mV
let vos27_mv = 1e3 * vos_t[0]
let vos_cold_mv = 1e3 * vos_t[4]
let vos_hot_mv = 1e3 * vos_t[8]
let step27_mv = 1e3 * (vos_t[1] - vos_t[0]) / (kstep - code27)
let step_cold_mv = 1e3 * (vos_t[5] - vos_t[4]) / (kstep - code27)
let step_hot_mv = 1e3 * (vos_t[9] - vos_t[8]) / (kstep - code27)

* Show that the temperature took effect
* The span follows the step, which follows n kT/q.
let span27_mv = 1e3 * (vos_t[2] - vos_t[3])
let span_cold_mv = 1e3 * (vos_t[6] - vos_t[7])
let span_hot_mv = 1e3 * (vos_t[10] - vos_t[11])

* Keep the larger end offset
let drift_mv = abs(vos_cold_mv)
if abs(vos_hot_mv) > drift_mv
  let drift_mv = abs(vos_hot_mv)
end
print span27_mv span_cold_mv span_hot_mv
print step27_mv step_cold_mv step_hot_mv
print code27
print vos27_mv
print vos_cold_mv
print vos_hot_mv
print drift_mv
.endc
.end
