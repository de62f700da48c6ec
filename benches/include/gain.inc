* Gain setting: 0 for a gain of 4, 1 for a gain of 1
.param gainsel = 0
vgain gain_src 0 {gainsel * vdd}
rgain gain_src gain 1k
