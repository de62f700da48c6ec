* KAYCOL settle post test case: a flat OUT
* OUT holds 0.35 V while the column steps down by 0.25 V at 6.6 us, as a dead op-amp would leave it.
vout out 0 0.35
rout out 0 1k
vcol col 0 pwl(0 1.7 6.6u 1.7 6.602u 1.45)
rcol col 0 1k
vpd pd 0 1.2
rpd pd 0 1k

.control
tran 10n 28.6u

* Hand the row to the post script as the settle bench does
let ttx_us = 6.6
let tpd_us = 5.45
let gain_nominal = 4
let step_nominal_mv = 250
let tstrobe_us = 5
let strobe_ns = 100
print ttx_us tpd_us gain_nominal step_nominal_mv tstrobe_us strobe_ns > settle_row.txt
wrdata settle_wave.txt v(out) v(col) v(pd)
.endc
.end
