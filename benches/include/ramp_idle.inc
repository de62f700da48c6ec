* Ramp line at its start level, comparator held in auto-zero
.param vramp0 = 1.25
vramp ramp_src 0 {vramp0}
rrdrv ramp_src rl0 100
rrl1 rl0 rl1 500
crl1 rl1 0 0.5p
rrl2 rl1 rl2 500
crl2 rl2 0 0.5p
rrl3 rl2 rl3 500
crl3 rl3 0 0.5p
rrl4 rl3 ramp 500
crl4 ramp 0 0.5p
vaz az_src 0 {vdd}
raz az_src az 200
