* Conversion controls of a row at trow and of a second row at trow2, which a deck of one row puts far away
.param count = {1.1 / 1024}
.param vramp0 = 1.25
.param vclip = {vramp0 + 20 * count}
.param vreset_end = {vclip - 64 * count}
.param vsignal_end = {vclip - 1024 * count}
.param tperiod = 14.5u

* Hold the start level through auto-zero, then step 20 counts up so the first stage clips
* Reset ramp 1.6 to 2.24 us, signal ramp 4.0 to 14.24 us, 1.074 mV a count at 100 MHz
vramp ramp_src 0 pwl(0 {vramp0} {trow + 1.46u} {vramp0} {trow + 1.47u} {vclip} {trow + 1.6u} {vclip}
+ {trow + 2.24u} {vreset_end} {trow + 2.3u} {vreset_end} {trow + 2.32u} {vclip}
+ {trow + 4.0u} {vclip} {trow + 14.24u} {vsignal_end} {trow + 14.3u} {vsignal_end}
+ {trow + 14.32u} {vramp0} {trow2 + 1.46u} {vramp0} {trow2 + 1.47u} {vclip} {trow2 + 1.6u} {vclip}
+ {trow2 + 2.24u} {vreset_end} {trow2 + 2.3u} {vreset_end} {trow2 + 2.32u} {vclip}
+ {trow2 + 4.0u} {vclip} {trow2 + 14.24u} {vsignal_end} {trow2 + 14.3u} {vsignal_end}
+ {trow2 + 14.32u} {vramp0})

* Ramp driver and global line, 2 kOhm and 2 pF across the array
rrdrv ramp_src rl0 100
rrl1 rl0 rl1 500
crl1 rl1 0 0.5p
rrl2 rl1 rl2 500
crl2 rl2 0 0.5p
rrl3 rl2 rl3 500
crl3 rl3 0 0.5p
rrl4 rl3 ramp 500
crl4 ramp 0 0.5p

* Auto-zero to 1.45 us and Srst to 1.55 us of each row
* The deck ties SRST_ADJ, through which the channel bench opens Srst for the search.
vaz az_src 0 pwl(0 {vdd} {trow} {vdd} {trow + 1.45u} {vdd} {trow + 1.452u} {0} {trow2 - 0.002u} {0} {trow2} {vdd}
+ {trow2 + 1.45u} {vdd} {trow2 + 1.452u} {0})
raz az_src az 200
vsrst srst_src srst_adj pwl(0 {vdd} {trow} {vdd} {trow + 1.55u} {vdd} {trow + 1.552u} {0} {trow2 - 0.002u} {0} {trow2} {vdd}
+ {trow2 + 1.55u} {vdd} {trow2 + 1.552u} {0})
rsrst srst_src srst 200

* Counter windows on 10 ns boundaries: down from 1.6 us, up from 4.0 us
* CCLKEN brackets each window by 10 ns; co-simulation makes CCLK from it.
vrun run_src 0 pwl(0 {0} {trow + 1.6u} {0} {trow + 1.6002u} {vdd} {trow + 2.24u} {vdd}
+ {trow + 2.2402u} {0} {trow + 4.0u} {0} {trow + 4.0002u} {vdd} {trow + 14.24u} {vdd}
+ {trow + 14.2402u} {0} {trow2 + 1.6u} {0} {trow2 + 1.6002u} {vdd} {trow2 + 2.24u} {vdd}
+ {trow2 + 2.2402u} {0} {trow2 + 4.0u} {0} {trow2 + 4.0002u} {vdd} {trow2 + 14.24u} {vdd}
+ {trow2 + 14.2402u} {0})
rrun run_src run 200
vup up_src 0 pwl(0 {0} {trow} {0} {trow + 3u} {0} {trow + 3.0002u} {vdd} {trow + 14.4u} {vdd}
+ {trow + 14.4002u} {0} {trow2} {0} {trow2 + 3u} {0} {trow2 + 3.0002u} {vdd} {trow2 + 14.4u} {vdd}
+ {trow2 + 14.4002u} {0})
rup up_src up 200
vcclken cclken_src 0 pwl(0 {0} {trow + 1.59u} {0} {trow + 1.5902u} {vdd} {trow + 2.26u} {vdd}
+ {trow + 2.2602u} {0} {trow + 3.99u} {0} {trow + 3.9902u} {vdd} {trow + 14.26u} {vdd}
+ {trow + 14.2602u} {0} {trow2 + 1.59u} {0} {trow2 + 1.5902u} {vdd} {trow2 + 2.26u} {vdd}
+ {trow2 + 2.2602u} {0} {trow2 + 3.99u} {0} {trow2 + 3.9902u} {vdd} {trow2 + 14.26u} {vdd}
+ {trow2 + 14.2602u} {0})
rcclken cclken_src cclken 200
