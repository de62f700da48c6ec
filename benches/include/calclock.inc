* Calibration clock, seven falling edges from tcal0
.param tclk = 500u
vclkcal clkcal 0 pwl(
+ 0 0 {tcal0 - 5u} 0 {tcal0 - 5u + 5n} {vdd} {tcal0} {vdd}
+ {tcal0 + 5n} 0 {tcal0 + 0.5 * tclk} 0 {tcal0 + 0.5 * tclk + 5n} {vdd} {tcal0 + 1 * tclk} {vdd}
+ {tcal0 + 1 * tclk + 5n} 0 {tcal0 + 1.5 * tclk} 0 {tcal0 + 1.5 * tclk + 5n} {vdd} {tcal0 + 2 * tclk} {vdd}
+ {tcal0 + 2 * tclk + 5n} 0 {tcal0 + 2.5 * tclk} 0 {tcal0 + 2.5 * tclk + 5n} {vdd} {tcal0 + 3 * tclk} {vdd}
+ {tcal0 + 3 * tclk + 5n} 0 {tcal0 + 3.5 * tclk} 0 {tcal0 + 3.5 * tclk + 5n} {vdd} {tcal0 + 4 * tclk} {vdd}
+ {tcal0 + 4 * tclk + 5n} 0 {tcal0 + 4.5 * tclk} 0 {tcal0 + 4.5 * tclk + 5n} {vdd} {tcal0 + 5 * tclk} {vdd}
+ {tcal0 + 5 * tclk + 5n} 0 {tcal0 + 5.5 * tclk} 0 {tcal0 + 5.5 * tclk + 5n} {vdd} {tcal0 + 6 * tclk} {vdd}
+ {tcal0 + 6 * tclk + 5n} 0 )
