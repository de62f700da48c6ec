* KAYCOL comparator noise at the first stage, referred to OUT
.param ibias = 1.84u

* Supply and bias copy
.csparam vddc = {vdd}
vdd vdd 0 {vdd}
ibcmp vdd ibcmp {ibias}

* Auto-zero open, OUT at its reset level and the ramp at its start level from ideal sources
* The transient instead starts in auto-zero, opens it at 100 ns and steps the ramp 20 counts up
* 10 ns later, so that the first stage clips, then takes the summing gate to both ends of a
* row's swing: the ramp's end with OUT at VCM, and the clipped level with OUT 1.0 V up.
.param count = {1.1 / 1024}
.param vclip = {1.25 + 20 * count}
.param vend = {vclip - 1024 * count}
vaz az 0 dc 0 pwl(0 {vdd} 100n {vdd} 102n 0)
vout out 0 dc 0.35 ac 1 pwl(0 0.35 800n 0.35 900n 1.35)
vramp ramp 0 dc 1.25 pwl(0 1.25 110n 1.25 120n {vclip} 400n {vclip} 500n {vend} 800n {vend} 900n {vclip})
xcomp vdd 0 out ramp az ibcmp cmp kaycol_sscomp
ccmp cmp 0 7f

* Hold each gate at its auto-zero level at DC only
lsum xcomp.sum xcomp.o1 1g
lref xcomp.ref xcomp.dref 1g

.options sparse

.control
set num_threads = 1

* Balanced operating point, as left by auto-zero
op
let offset_mv = 1e3 * (v(xcomp.sum) - v(xcomp.ref))
let sum_v = v(xcomp.sum)
let tail_v = v(xcomp.tail)
print sum_v tail_v offset_mv
if abs(offset_mv) > 10
  echo "operating point: the gates are not balanced, so the first stage is not at its trip point"
  quit 1
end

* Summing-node gain, first-stage gain and the load on OUT
ac dec 20 1k 10g
set acplot = $curplot
let k = mag(v(xcomp.sum))
let gain = mag(v(xcomp.o1))
let cout = mag(i(vout)) / (2 * pi * frequency)
meas ac k_lf find k at = 1k
meas ac k_hf find k at = 1g
meas ac gain_lf find gain at = 1k
let gain_pole = gain_lf / sqrt(2)
meas ac pole_hz when gain = $&gain_pole fall = 1
meas ac cout_lf find cout at = 1k
meas ac cout_30meg find cout at = 30meg
let pole_mhz = pole_hz / 1e6
let cout_lf_ff = 1e15 * cout_lf
let cout_30meg_ff = 1e15 * cout_30meg
let a0 = gain_lf / k_lf
print k_lf k_hf a0 pole_mhz cout_lf_ff cout_30meg_ff

* Noise at the first-stage output over 1 kHz to 10 GHz, divided by the gain from OUT
noise v(xcomp.o1) vout dec 20 1k 10g
setplot noise2
let noise_first_uv = 1e6 * onoise_total
if noise_first_uv > 0
  let noise_out_uv = noise_first_uv / {$acplot}.gain_lf
else
  echo "noise: the first stage shows no noise"
  quit 1
end
print noise_first_uv noise_out_uv

* Time for the first stage to clip after the 20-count step, to 90% of its swing
tran 0.5n 1.2u 0 1n
meas tran out1_balanced find v(xcomp.o1) at = 110n
meas tran out1_clipped find v(xcomp.o1) at = 400n
let out1_clip90 = out1_balanced - 0.9 * (out1_balanced - out1_clipped)
meas tran t_clip90 when v(xcomp.o1) = $&out1_clip90 fall = 1 from = 110n
let clip_ns = 1e9 * (t_clip90 - 110n)
print clip_ns

* Gate and tail levels at both ends of the summing gate's swing
meas tran sum_min_v find v(xcomp.sum) at = 790n
meas tran tail_min_v min v(xcomp.tail) from = 700n to = 800n
meas tran sum_max_v find v(xcomp.sum) at = 1190n
let vdd_margin_v = vddc - sum_max_v
print sum_min_v tail_min_v sum_max_v vdd_margin_v
.endc
.end
