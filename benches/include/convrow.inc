* Pixel and column switch in a row with conversion
* TX empties the photodiode in reset and transfers at 2.45 us, after the reset conversion.
vsel sel_src 0 {vddpix}
rsel sel_src sel 200
vrstb rstb_src 0 pwl(0 0 {trow + 1u} 0 {trow + 1u + 2n} {vddpix})
rrstb rstb_src rstb 200
vtx tx_src 0 pwl(0 0 {trow + 0.2u} 0 {trow + 0.2u + 2n} {vddpix} {trow + 0.4u} {vddpix} {trow + 0.4u + 2n} 0
+ {trow + 2.45u} 0 {trow + 2.45u + 2n} {txon * vddpix} {trow + 2.65u} {txon * vddpix} {trow + 2.65u + 2n} 0)
rtx tx_src tx 200
vscol scol_src 0 pwl(0 0 {trow} 0 {trow + 2n} {vddpix})
rscol scol_src scol 200
vscolb scolb_src 0 pwl(0 {vddpix} {trow} {vddpix} {trow + 2n} 0)
rscolb scolb_src scolb 200
