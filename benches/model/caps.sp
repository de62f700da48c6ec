* KAYCOL sampler and op-amp capacitances for the model
.include ../include/code.inc
.param vcolumn = {vddpix - 1.6}
.param vout = 0.75

* Supplies and references
vdd vdd 0 {vdd}
vddpix vddpix 0 {vddpix}
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 1k
vibcol ibcol 0 1.1

* Amplify phase: Scol closed, Srst open
vscol scol 0 {vddpix}
vscolb scolb 0 0
vsrst srst 0 0

* Column, INN and OUT held by sources
vcolumn col 0 dc {vcolumn} ac 0
vinn inn 0 dc 0.35 ac 0
vout out 0 dc {vout} ac 0
xsamp vdd vddpix 0 col inn out vcm scol scolb srst cal kaycol_sampler
xcore vdd 0 vcm inn out cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol kaycol_core

.control
set num_threads = 1
let w = 2 * pi * 1e4

* Drive each node alone and read the charge into INN
alter vcolumn acmag = 1
ac lin 1 10k 10k
let cs = abs(imag(i(vinn))) / w
set csplot = $curplot
alter vcolumn acmag = 0
alter vout acmag = 1
ac lin 1 10k 10k
let cf = abs(imag(i(vinn))) / w
set cfplot = $curplot
alter vout acmag = 0
alter vinn acmag = 1
ac lin 1 10k 10k
let ctotal = abs(imag(i(vinn))) / w
let cs_pf = 1e12 * {$csplot}.cs
let cf_pf = 1e12 * {$cfplot}.cf
let cin_pf = 1e12 * ctotal - cs_pf - cf_pf
print cs_pf
print cf_pf
print cin_pf
.endc
.end
