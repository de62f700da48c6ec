* KAYCOL sampler and op-amp capacitances for the model
.include ../include/code.inc
.include ../include/gain.inc
.param vcolumn = {vddpix - 1.6}
.param vout = 0.75
.csparam vddc = {vdd}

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
xsamp vdd vddpix 0 col inn out vcm scol scolb srst cal gain kaycol_sampler
xcore vdd 0 vcm inn out cal s1 s2 s3 s4 s5 s6 s7 b0 b1 b2 ibcol ibcmp kaycol_core

.control
set num_threads = 1
let w = 2 * pi * 1e4

* Drive each node alone and read the charge into INN, at a gain of 4
alter vcolumn acmag = 1
ac lin 1 10k 10k
let cs_pf = 1e12 * abs(imag(i(vinn))) / w
print cs_pf
set csplot = $curplot
alter vcolumn acmag = 0
alter vout acmag = 1
ac lin 1 10k 10k
let cf_pf = 1e12 * abs(imag(i(vinn))) / w
print cf_pf
set cfplot = $curplot
alter vout acmag = 0
alter vinn acmag = 1
ac lin 1 10k 10k
let cin_pf = 1e12 * abs(imag(i(vinn))) / w - {$csplot}.cs_pf - {$cfplot}.cf_pf
print cin_pf
alter vinn acmag = 0

* Raise GAIN and repeat
* Three more units join Cf, and their switches add capacitance at INN.
alter vgain dc = $&vddc
alter vcolumn acmag = 1
ac lin 1 10k 10k
let cs1_pf = 1e12 * abs(imag(i(vinn))) / w
print cs1_pf
set csplot = $curplot
alter vcolumn acmag = 0
alter vout acmag = 1
ac lin 1 10k 10k
let cf1_pf = 1e12 * abs(imag(i(vinn))) / w
print cf1_pf
set cfplot = $curplot
alter vout acmag = 0
alter vinn acmag = 1
ac lin 1 10k 10k
let cin1_pf = 1e12 * abs(imag(i(vinn))) / w - {$csplot}.cs1_pf - {$cfplot}.cf1_pf
print cin1_pf
.endc
.end
