* KAYCOL comparator decision one count either side of the trip level
.param trow = 0
.param ostep = 1.0
.param ibias = 1.84u
.param margin = 1
.param trow2 = 1
.include include/ramp.inc
.csparam vddc = {vdd}
.csparam countc = {count}
.csparam vramp0c = {vramp0}
.csparam vclipc = {vclip}
.csparam ostepc = {ostep}
.csparam trowc = {trow}
.csparam marginc = {margin}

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

* Ramp on its slope from the clipped level, stopped one count above and then one count below
* the stored level less the OUT step, 1 us each (margin sets the distance in counts)
let slope = countc / 10n
let taz = trowc + 1.45u
let tstart = trowc + 4.0u
let vabove = vramp0c - ostepc + marginc * countc
let vbelow = vramp0c - ostepc - marginc * countc
let tabove = tstart + (vclipc - vabove) / slope
let tbelow = tabove + 1u + 2 * marginc * countc / slope
let tend = tbelow + 1u
let wave = vector(16)
let wave[0] = 0
let wave[1] = vramp0c
let wave[2] = trowc + 1.46u
let wave[3] = vramp0c
let wave[4] = trowc + 1.47u
let wave[5] = vclipc
let wave[6] = tstart
let wave[7] = vclipc
let wave[8] = tabove
let wave[9] = vabove
let wave[10] = tabove + 1u
let wave[11] = vabove
let wave[12] = tbelow
let wave[13] = vbelow
let wave[14] = tend
let wave[15] = vbelow
alter @vramp[pwl] = wave
tran 0.5n $&tend 0 2n

* Stored levels and the drive in counts at the end of each hold, from the ports
let half = vddc / 2
let tabove_end = tabove + 1u
meas tran outaz find v(out) at = $&taz
meas tran rampaz find v(ramp) at = $&taz
let drive = (v(out) - outaz + v(ramp) - rampaz) / countc
meas tran drive_above_counts find drive at = $&tabove_end
meas tran drive_below_counts find drive at = $&tend
if abs(drive_above_counts - marginc) > 0.05
  echo "bench: the ramp does not stop one count above the trip level"
  quit 1
end
if abs(drive_below_counts + marginc) > 0.05
  echo "bench: the ramp does not stop one count below the trip level"
  quit 1
end

* CMP over the second half of each hold: low above the trip level, high below it
let tabove_mid = tabove + 0.5u
let tbelow_mid = tbelow + 0.5u
meas tran cmp_above_v max v(cmp) from = $&tabove_mid to = $&tabove_end
meas tran cmp_below_v min v(cmp) from = $&tbelow_mid to = $&tend
let wrong_decisions = 0
if cmp_above_v > half
  let wrong_decisions = wrong_decisions + 1
end
if cmp_below_v < half
  let wrong_decisions = wrong_decisions + 1
end
print drive_above_counts drive_below_counts cmp_above_v cmp_below_v wrong_decisions
.endc
.end
