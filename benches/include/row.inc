* Row timing of the pixel and the column switch
* TX pulses once in reset to empty the photodiode, then transfers at 1.6 us
* SEL high from the operating point, or with selidle = 1 low until the row starts (an idle column)
.param selidle = 0
.param vselidle = {selidle > 0.5 ? 0 : vddpix}
vsel sel_src 0 pwl(0 {vselidle} {trow} {vselidle} {trow + 2n} {vddpix})
rsel sel_src sel 200
vrstb rstb_src 0 pwl(0 0 {trow + 1u} 0 {trow + 1u + 2n} {vddpix})
rrstb rstb_src rstb 200
vtx tx_src 0 pwl(0 0 {trow + 0.2u} 0 {trow + 0.2u + 2n} {vddpix} {trow + 0.4u} {vddpix} {trow + 0.4u + 2n} 0
+ {trow + 1.6u} 0 {trow + 1.6u + 2n} {vddpix} {trow + 1.8u} {vddpix} {trow + 1.8u + 2n} 0)
rtx tx_src tx 200
vscol scol_src 0 pwl(0 0 {trow} 0 {trow + 2n} {vddpix})
rscol scol_src scol 200
vscolb scolb_src 0 pwl(0 {vddpix} {trow} {vddpix} {trow + 2n} 0)
rscolb scolb_src scolb 200

* Bench photodiode: 1 um2 for the 0.25 V step, 4 um2 for the 0.8 V step of a gain of 1
.param pdarea = {gainsel > 0.5 ? 4 : 1}
.param qsig = {gainsel > 0.5 ? 6.3e-15 : 1.98e-15}
.param vstepnom = {gainsel > 0.5 ? 0.8 : 0.25}
.param gainnom = {gainsel > 0.5 ? 1 : 4}
xpd pd 0 kaycol_photodiode area = {pdarea} perim = {4 * sqrt(pdarea)} qsig = {qsig}
+ tstart = {trow + 0.45u} tstop = {trow + 1.45u}
