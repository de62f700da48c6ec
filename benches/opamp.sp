* KAYCOL op-amp gain, unity-gain frequency and slew rate
.include include/code.inc
.csparam vstep = 0.8

* Supply and bias copy into the column load's diode level
vdd vdd 0 {vdd}
vibcol ibcol 0 1.1
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 1k

* Open loop: core into 2 pF, OUT closed to INN at DC only, AC injected on INN
xcore vdd 0 vcm inn out cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol ibcmp kaycol_core
cload out 0 2p
ldc out inn 1g
cinj inn injn 1
vinj injn 0 dc 0 ac 1

* Slew: a second core as an inverting stage of one unit each way, so its inputs stay at VCM
* OUT steps from VCM to VCM + 0.8 V and back, the span of a gain of 1.
vstep step_src 0 pwl(0 1.15 0.1u 1.15 {0.1u + 1n} 0.35 1.1u 0.35 {1.1u + 1n} 1.15)
rstep step_src step 1k
xcin innstep step sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcf innstep outstep sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
lstep outstep innstep 1g
xcorestep vdd 0 vcm innstep outstep cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcolstep ibcmpstep kaycol_core
vibcolstep ibcolstep 0 1.1
cloadstep outstep 0 2p

.control
set num_threads = 1

* Operating point through the inductor
op
let out_op = v(out)
let vos_mv = 1e3 * (v(out) - v(vcm))
let step_op_mv = 1e3 * (v(outstep) - v(vcm))
print out_op vos_mv step_op_mv
if abs(vos_mv) > 10
  echo "operating point: OUT is not at VCM plus the offset, so the amplifier is not biased"
  quit 1
end

* Open-loop gain from INN to OUT
ac dec 20 1 10g
let gain = mag(v(out) / v(inn))
let a0_db = db(gain[0])
meas ac f_unity when gain = 1 fall = 1
let ugf_mhz = f_unity / 1e6
wrdata opamp_openloop.txt db(gain) 180 / pi * ph(v(out) / v(inn))
print a0_db
print ugf_mhz

* Step up and down through the inverting stage
tran 0.1n 2.1u 0 0.2n
meas tran out_low find v(outstep) at = 0.09u
meas tran out_high avg v(outstep) from = 1.0u to = 1.09u
meas tran out_end avg v(outstep) from = 2.0u to = 2.09u
let swing_mv = 1e3 * (out_high - out_low)
let return_mv = 1e3 * (out_end - out_low)
print swing_mv return_mv
if abs(swing_mv - 1e3 * vstep) > 0.05e3 * vstep
  echo "slew: OUT did not step by the input step, so the stage left its range"
  quit 1
end
if abs(return_mv) > 10
  echo "slew: OUT did not return after the falling step"
  quit 1
end
let v20 = out_low + 0.2 * vstep
let v80 = out_low + 0.8 * vstep
meas tran t20_rise when v(outstep) = v20 rise = 1
meas tran t80_rise when v(outstep) = v80 rise = 1
meas tran t80_fall when v(outstep) = v80 fall = 1
meas tran t20_fall when v(outstep) = v20 fall = 1
set t20_rise = $&t20_rise
set t80_rise = $&t80_rise
set t80_fall = $&t80_fall
set t20_fall = $&t20_fall

* Largest slope between 20% and 80%, on an even time grid
linearize v(outstep)
let slope = deriv(v(outstep))
meas tran rise_max max slope from = $t20_rise to = $t80_rise
meas tran fall_min min slope from = $t80_fall to = $t20_fall
let sr_rise_v_per_us = rise_max / 1e6
let sr_fall_v_per_us = -fall_min / 1e6
let slew_v_per_us = sr_rise_v_per_us
if sr_fall_v_per_us < sr_rise_v_per_us
  let slew_v_per_us = sr_fall_v_per_us
end
wrdata opamp_step.txt v(outstep)
print sr_rise_v_per_us
print sr_fall_v_per_us
print slew_v_per_us
.endc
.end
