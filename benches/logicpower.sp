* KAYCOL routed column logic: search, idle row and a CCLK burst, as gates
.include ../build/flow/kaycol_collogic_gates.spice
.param tsearch = 0.37u
* The idle logic repeats every strobe period, so five periods give its row power
.param tidle = 1.5u
.param tidlelen = 0.5u
.param tburst = {tidle + tidlelen + 0.2u}
.csparam tidlec = {tidle}
.csparam tidlelenc = {tidlelen}
.csparam tburstc = {tburst}
.csparam vddc = {vdd}

* Loosen the tolerance to the simulator's default, since the figures are averages over many edges
* KLU solves the 310 cells' matrix 2.4 times faster than the default solver.
.options reltol=1e-3 klu

* Supplies: the logic on its own source, ramped from zero so that the operating point is trivial
vdd vdd 0 pwl(0 0 0.2u {vdd})
vlogic vdd vddlogic 0

* Row strobe at 10 MHz throughout, as in the rows
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 200

* Reset, then a search with Q low at every trial, which keeps every bit: code 31
* START rises while CLK is low, 20 ns after a falling edge.
vrstn rstn_src 0 pwl(0 0 0.25u 0 0.2502u {vdd})
rrstn rstn_src rstn 1k
vstart start_src 0 pwl(0 0 {tsearch} 0 {tsearch + 0.2n} {vdd})
rstart start_src start 1k
vq q 0 0

* Counter: idle through the row, then 128 CCLK cycles counting up with CMP low
* CCLK rises 5 ns after RUN and gives one more edge after RUN falls, which loads the result.
vrun run_src 0 pwl(0 0 {tburst} 0 {tburst + 0.2n} {vdd} {tburst + 1.28u} {vdd} {tburst + 1.28u + 0.2n} 0)
rrun run_src run 200
vcclk cclk_src 0 pulse(0 {vdd} {tburst + 5n} 0.2n 0.2n 4.8n 10n 130)
rcclk cclk_src cclk 200
vcmp cmp 0 0

xlogic clk cclk rstn start q run run cmp s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 cal done
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 vddlogic 0 kaycol_collogic_gates

* Outputs into the trim DAC's switches and the readout, about 20 fF each with the wire
.param cout = 20f
cs1 s1 0 {cout}
cs2 s2 0 {cout}
cs3 s3 0 {cout}
cs4 s4 0 {cout}
cs5 s5 0 {cout}
cs6 s6 0 {cout}
cs7 s7 0 {cout}
cb0 b0 0 {cout}
cb1 b1 0 {cout}
cb2 b2 0 {cout}
ccal cal 0 {cout}
cdone done 0 {cout}
cd0 d0 0 {cout}
cd1 d1 0 {cout}
cd2 d2 0 {cout}
cd3 d3 0 {cout}
cd4 d4 0 {cout}
cd5 d5 0 {cout}
cd6 d6 0 {cout}
cd7 d7 0 {cout}
cd8 d8 0 {cout}
cd9 d9 0 {cout}
cd10 d10 0 {cout}

.control
set num_threads = 1
let tend = tburstc + 1.32u
tran 0.1n $&tend 0 5n
let vhalf = vddc / 2

* Code after the search, which must be 31, with DONE high and CAL low
let tcheck = tidlec
let code_bits = 0
let weight = 1
foreach bit b0 b1 b2
  meas tran l$bit find v($bit) at = $&tcheck
  if l$bit > vhalf
    let code_bits = code_bits + weight
  end
  let weight = 2 * weight
end
let segments = 0
foreach bit s1 s2 s3 s4 s5 s6 s7
  meas tran l$bit find v($bit) at = $&tcheck
  if l$bit > vhalf
    let segments = segments + 1
  end
end
meas tran ldone find v(done) at = $&tcheck
meas tran lcal find v(cal) at = $&tcheck
let search_code = 8 * segments + code_bits - 32
print search_code
if search_code <> 31
  echo "gates: the search with Q low ended at a code other than 31"
  quit 1
end
if ldone < vhalf
  echo "gates: DONE is low after the search"
  quit 1
end
if lcal > vhalf
  echo "gates: CAL is high after the search"
  quit 1
end

* Result of the burst, which must be 128
let tread = tburstc + 1.31u
let burst_count = 0
let weight = 1
foreach bit d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10
  meas tran r$bit find v($bit) at = $&tread
  if r$bit > vhalf
    let burst_count = burst_count + weight
  end
  let weight = 2 * weight
end
print burst_count
if burst_count <> 128
  echo "gates: the counter's burst of 128 cycles gave another count"
  quit 1
end

* Logic power in a row, clock gated, strobe at 10 MHz
let plogic = v(vddlogic) * i(vlogic)
let ti2 = tidlec + tidlelenc
meas tran logic_idle avg plogic from = $&tidlec to = $&ti2
let logic_power_uw = 1e6 * logic_idle

* Counter's energy a CCLK cycle: the burst less the idle power over its 128 cycles
let tc1 = tburstc
let tc2 = tburstc + 1.28u
meas tran burst_energy integ plogic from = $&tc1 to = $&tc2
let cycle_energy_fj = 1e15 * (burst_energy - logic_idle * 1.28u) / 128
print logic_power_uw cycle_energy_fj
.endc
.end
