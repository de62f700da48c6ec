* KAYCOL read noise at the column (estimate)
.include models/kaycol_photodiode.spice
.include include/code.inc
.include include/refs.inc
.include include/gain.inc
.options sparse
.param vcolumn = {vddpix - 1.6}
* conv 1 runs the conversion's noise: the amplify phase and the comparator, no reset sample
.param conv = 0
.csparam convc = {conv}
.param vramp0 = 1.25

* Supplies, pixel selected and out of reset, TX off
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}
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

* Comparator on OUT in auto-zero, as the analog row holds it
vramp ramp 0 {vramp0}
vaz az 0 {vdd}
xcomp vdd 0 out ramp az ibcmp cmp kaycol_sscomp

* Second comparator at its trip point for the conversion's run, from a quiet OUT and the ramp line
* Each gate is held at its drain's level at DC only, as auto-zero leaves it.
vcout cout 0 dc 0.85 ac 0
vcramp cramp_src 0 {vramp0}
rcrdrv cramp_src crl0 100
rcrl1 crl0 crl1 500
ccrl1 crl1 0 0.5p
rcrl2 crl1 crl2 500
ccrl2 crl2 0 0.5p
rcrl3 crl2 crl3 500
ccrl3 crl3 0 0.5p
rcrl4 crl3 cramp 500
ccrl4 cramp 0 0.5p
vcaz caz 0 0
icbias vdd cibcmp 1.84u
xcompn vdd 0 cout cramp caz cibcmp ccmp kaycol_sscomp
ccmpn ccmp 0 7f
lcsum xcompn.sum xcompn.o1 1g
lcref xcompn.ref xcompn.dref 1g

* Hold FD at its reset level and OUT at INN, both at DC only
lfd xpix.fd fd_hold 1t
vfd fd_hold 0 {vddpix}
ldc out inn 1g

* Reference input for .noise, apart from the circuit
vnoisein nin 0 dc 0 ac 1
rnoisein nin 0 1meg

* Probes across the switches whose kit noise is replaced
isel xpix.sfs pix dc 0 ac 0
iscol col xsamp.csn dc 0 ac 0

.control
set num_threads = 1
let vddc = @vdd[dc]
let out_reset = 0
let out_amp = 0
let b = 0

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

* Amplify phase at OUT
let gds = @m.xpix.xmsel.msky130_fd_pr__nfet_g5v0d10v5[gds]
print gds > amp.sel.gds.txt
let gds = @m.xsamp.xmcoln.msky130_fd_pr__nfet_g5v0d10v5[gds]
print gds > amp.scol.gds.txt
* Noise in quarter-decade bands, which the post script weights for CDS
let b[0] = 0
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  let f1 = 1e3 * exp(ln(10) * b / 4)
  let f2 = 1e3 * exp(ln(10) * (b + 1) / 4)
  noise v(out) vnoisein dec 20 $&f1 $&f2 1
  print all > amp.noise.$band
  destroy all
  let b = b + 1
end
alter vnoisein acmag = 0
alter isel acmag = 1
ac dec 20 1k 10g
let z = mag(v(out))
wrdata amp.sel.z.txt z
alter isel acmag = 0
alter iscol acmag = 1
ac dec 20 1k 10g
let z = mag(v(out))
wrdata amp.scol.z.txt z
alter iscol acmag = 0
alter vnoisein acmag = 1

* Conversion: the comparator at its trip point, referred to its OUT input, in place of the reset sample
if convc > 0.5
  let b[0] = 0
  foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
    let f1 = 1e3 * exp(ln(10) * b / 4)
    let f2 = 1e3 * exp(ln(10) * (b + 1) / 4)
    noise v(xcompn.o1) vcout dec 20 $&f1 $&f2 1
    print all > comp.noise.$band
    destroy all
    let b = b + 1
  end
  quit 0
end

* Reset phase, the sample that Srst leaves on INN against the column
alter vsrst dc = $&vddc
op
let gds = @m.xpix.xmsel.msky130_fd_pr__nfet_g5v0d10v5[gds]
print gds > reset.sel.gds.txt
let gds = @m.xsamp.xmcoln.msky130_fd_pr__nfet_g5v0d10v5[gds]
print gds > reset.scol.gds.txt
let b[0] = 0
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  let f1 = 1e3 * exp(ln(10) * b / 4)
  let f2 = 1e3 * exp(ln(10) * (b + 1) / 4)
  noise v(inn,col) vnoisein dec 20 $&f1 $&f2 1
  print all > reset.noise.$band
  destroy all
  let b = b + 1
end
alter vnoisein acmag = 0
alter isel acmag = 1
ac dec 20 1k 10g
let z = mag(v(inn) - v(col))
wrdata reset.sel.z.txt z
alter isel acmag = 0
alter iscol acmag = 1
ac dec 20 1k 10g
let z = mag(v(inn) - v(col))
wrdata reset.scol.z.txt z
.endc
.end
