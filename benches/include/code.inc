* Forced trim code from bench sources
.param kcode = 0
.param calcode = 0
.param rcode = 1
.param ccode = {kcode + 32}
.param segcode = {floor(ccode / 8)}
.param bincode = {ccode - 8 * segcode}
vs1 s1_set 0 {segcode >= 1 ? vdd : 0}
vs2 s2_set 0 {segcode >= 2 ? vdd : 0}
vs3 s3_set 0 {segcode >= 3 ? vdd : 0}
vs4 s4_set 0 {segcode >= 4 ? vdd : 0}
vs5 s5_set 0 {segcode >= 5 ? vdd : 0}
vs6 s6_set 0 {segcode >= 6 ? vdd : 0}
vs7 s7_set 0 {segcode >= 7 ? vdd : 0}
vb0 b0_set 0 {(bincode - 2 * floor(bincode / 2)) * vdd}
vb1 b1_set 0 {(floor(bincode / 2) - 2 * floor(bincode / 4)) * vdd}
vb2 b2_set 0 {floor(bincode / 4) * vdd}
vcal cal_set 0 {calcode * vdd}
rs1 s1_set s1 {rcode}
rs2 s2_set s2 {rcode}
rs3 s3_set s3 {rcode}
rs4 s4_set s4 {rcode}
rs5 s5_set s5 {rcode}
rs6 s6_set s6 {rcode}
rs7 s7_set s7 {rcode}
rb0 b0_set b0 {rcode}
rb1 b1_set b1 {rcode}
rb2 b2_set b2 {rcode}
rcal cal_set cal {rcode}
