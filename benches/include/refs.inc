* Bench references, column wire and next stage
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 1k
vvref vref_src 0 {vdd / 2}
rvref vref_src vref 1k
cload out 0 2p

* Column wire, 2 kOhm and 2 pF for 1,000 rows
rw1 pix cw1 500
cw1 cw1 0 0.5p
rw2 cw1 cw2 500
cw2 cw2 0 0.5p
rw3 cw2 cw3 500
cw3 cw3 0 0.5p
rw4 cw3 col 500
cw4 col 0 0.5p
