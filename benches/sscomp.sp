* KAYCOL comparator delay in the reset and signal conversions
.param trow = 0
.param ostep = 1.0
.param ibias = 1.84u
.param trow2 = 1
.include include/ramp.inc
.csparam vddc = {vdd}

* Conversion windows, from each ramp's start to its step back up
.csparam treset0 = {trow + 1.6u}
.csparam treset1 = {trow + 2.32u}
.csparam tsignal0 = {trow + 4.0u}
.csparam tsignal1 = {trow + 14.32u}
.csparam taz = {trow + 1.45u}
.csparam tend = {trow + 14.5u}

* Supply and bias copy
vdd vdd 0 {vdd}
vsrstadj srst_adj 0 0
ibcmp vdd ibcmp {ibias}

* CDS output: VCM plus the signal step after TX, through the op-amp's output impedance
vout out_src 0 pwl(0 0.35 {trow + 2.45u} 0.35 {trow + 2.47u} {0.35 + ostep})
rout out_src out 200
cout out 0 2p

* Comparator into one standard-cell input and its wire
xcomp vdd 0 out ramp az ibcmp cmp kaycol_sscomp
ccmp cmp 0 7f

.control
set num_threads = 1
tran 0.5n $&tend 0 2n

* Stored levels at the end of auto-zero
meas tran outaz find v(out) at = $&taz
meas tran rampaz find v(ramp) at = $&taz
let drive = v(out) - outaz + v(ramp) - rampaz
let half = vddc / 2

* CMP must be low at the start of each ramp
meas tran cmp_reset_start find v(cmp) at = $&treset0
meas tran cmp_signal_start find v(cmp) at = $&tsignal0
if cmp_reset_start > half
  echo "reset conversion: CMP is already high when the ramp starts"
  quit 1
end
if cmp_signal_start > half
  echo "signal conversion: CMP is already high when the ramp starts"
  quit 1
end

* Ideal trip of each conversion
let trip_reset = 0
let trip_signal = 0
meas tran trip_reset when drive = 0 fall = 1 from = $&treset0 to = $&treset1
meas tran trip_signal when drive = 0 fall = 1 from = $&tsignal0 to = $&tsignal1
if trip_reset = 0
  echo "reset conversion: the ramp never reaches the stored level"
  quit 1
end
if trip_signal = 0
  echo "signal conversion: the ramp never reaches the stored level less the step"
  quit 1
end

* CMP rising edge of each conversion
let edge_reset = 0
let edge_signal = 0
meas tran edge_reset when v(cmp) = $&half rise = 1 from = $&treset0 to = $&treset1
meas tran edge_signal when v(cmp) = $&half rise = 1 from = $&tsignal0 to = $&tsignal1
if edge_reset = 0
  echo "reset conversion: no CMP edge"
  quit 1
end
if edge_signal = 0
  echo "signal conversion: no CMP edge"
  quit 1
end

* Delays and their difference in 10 ns counts
let delay_reset_ns = 1e9 * (edge_reset - trip_reset)
let delay_signal_ns = 1e9 * (edge_signal - trip_signal)
let skew_counts = (delay_signal_ns - delay_reset_ns) / 10
print delay_reset_ns delay_signal_ns skew_counts

* Supply power over the row, bias copy included
meas tran supply_avg avg i(vdd) from = 0 to = $&tend
let power_uw = -1e6 * vddc * supply_avg
print power_uw
.endc
.end
