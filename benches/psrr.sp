* KAYCOL supply rejection of the channel at OUT
.include models/kaycol_photodiode.spice
.include include/code.inc
.include include/refs.inc
.include include/gain.inc
.include include/ramp_idle.inc

* Supplies with AC off, pixel selected and out of reset, TX off
vdd vdd 0 dc {vdd} ac 0
vddpix vddpix 0 dc {vddpix} ac 0
vsel sel 0 {vddpix}
vrstb rstb 0 {vddpix}
vtx tx 0 0
vscol scol 0 {vddpix}
vscolb scolb 0 0
vsrst srst 0 0
vclk clk 0 0

* Pixel, column sink, sampler, core and latch
xpix vddpix 0 pd tx rstb sel pix kaycol_pixel
xpd pd 0 kaycol_photodiode
xload col ibcol vddpix 0 kaycol_colload
xsamp vdd vddpix 0 col inn out vcm scol scolb srst cal gain kaycol_sampler
xcore vdd 0 vcm inn out cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol ibcmp kaycol_core
xlatch vdd 0 clk out vref q qb kaycol_latch

* Comparator on OUT in auto-zero, its coupling capacitor beside the 2 pF
xcomp vdd 0 out ramp az ibcmp cmp kaycol_sscomp

* Hold FD at its reset level and OUT at INN, both at DC only
lfd xpix.fd fd_hold 1t
vfd fd_hold 0 {vddpix}
ldc out inn 1g

.control
set num_threads = 1
let vddc = @vdd[dc]
let out_reset = 0
let out_amp = 0

* Offset in the reset phase, then the amplify operating point
alter vsrst dc = $&vddc
op
let out_reset[0] = v(out)
alter vsrst dc = 0
op
let out_amp[0] = v(out)
let col_op = v(col)
let out_op_mv = 1e3 * (out_amp - v(vcm))
print col_op out_op_mv
if abs(out_amp - out_reset) > 10m
  echo "operating point: OUT is not at VCM plus the offset, so the amplifier is not biased"
  quit 1
end

* Core supply to OUT
alter vdd acmag = 1
ac dec 20 1k 10meg
let gain_db = db(v(out))
meas ac vdd_to_out_10k_db find gain_db at = 10k
meas ac vdd_to_out_1meg_db find gain_db at = 1meg
wrdata psrr_vdd.txt gain_db
alter vdd acmag = 0

* Weight by CDS over the row's 1.55 us between Srst opening and the reading
let vdd_cds_10k_db = vdd_to_out_10k_db + db(2 * abs(sin(pi * 10k * 1.55u)))
let vdd_cds_1meg_db = vdd_to_out_1meg_db + db(2 * abs(sin(pi * 1meg * 1.55u)))
print vdd_cds_10k_db vdd_cds_1meg_db

* Pixel supply to OUT
alter vddpix acmag = 1
ac dec 20 1k 10meg
let gain_db = db(v(out))
meas ac vddpix_to_out_10k_db find gain_db at = 10k
meas ac vddpix_to_out_1meg_db find gain_db at = 1meg
wrdata psrr_vddpix.txt gain_db
alter vddpix acmag = 0
let vddpix_cds_10k_db = vddpix_to_out_10k_db + db(2 * abs(sin(pi * 10k * 1.55u)))
let vddpix_cds_1meg_db = vddpix_to_out_1meg_db + db(2 * abs(sin(pi * 1meg * 1.55u)))
print vddpix_cds_10k_db vddpix_cds_1meg_db
.endc
.end
