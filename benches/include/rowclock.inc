* Latch strobe at 10 MHz from trow on
vclk clk_src 0 pulse(0 {vdd} {trow} 1n 1n 49n 100n)
rclk clk_src clk 200
