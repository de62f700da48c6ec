# KAYCOL column logic constraints

# Clock the trim logic at the row strobe and the counter at the conversion clock
create_clock -name clk -period 100 [get_ports clk]
create_clock -name cclk -period 10 [get_ports cclk]
set_clock_uncertainty 0.1 [get_clocks {clk cclk}]

# Time each clock on its own
# The trim logic and the counter share no data path, only RST_N, so the clocks are asynchronous
# groups and each input is timed against the clock of the flops that it reaches. The sign-off
# timing script lifts the groups by their name and fails on any register path between the clocks.
set_clock_groups -name domains -asynchronous -group [get_clocks clk] -group [get_clocks cclk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs and load the outputs
# Each output meets one inverter and one steering gate in the trim DAC or the readout, under 20 fF
# with the wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Time the trim logic's ports against the rising edge at the clk port
# The latch and the row timing see CLK there, ahead of this block's tree, so no latency is added.

# Q changes just after the latch fires on the rising edge and settles within a quarter period.
set_input_delay -clock clk -max 25 [get_ports q]
set_input_delay -clock clk -min 0 [get_ports q]

# The row timing launches START and RST_N from the rising edge, at most a quarter period late.
set_input_delay -clock clk -max 25 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0 [get_ports {start rst_n}]

# The code must reach the DAC and the row timing a quarter period before the next strobe.
set_output_delay -clock clk -max 25 [get_ports {seg[*] bin[*] cal done}]

# The DAC and the CAL switch capture nothing, so the outputs need no hold time.
set_output_delay -clock clk -min 0 [get_ports {seg[*] bin[*] cal done}]

# Time the counter's ports against cclk
# CCLK rises 5 ns after each 10 ns boundary of the row timing, which launches RUN, UP and RST_N on
# those boundaries, at the falling edge, at most a quarter period late.
set_input_delay -clock cclk -clock_fall -max 2.5 [get_ports {run up}]
set_input_delay -clock cclk -clock_fall -min 0 [get_ports {run up}]
set_input_delay -clock cclk -clock_fall -max 2.5 -add_delay [get_ports rst_n]
set_input_delay -clock cclk -clock_fall -min 0 -add_delay [get_ports rst_n]

# Leave CMP untimed
# The comparator flips at any time against CCLK, and two flops synchronise it.
set_input_delay -clock cclk 0 [get_ports cmp]
set_false_path -from [get_ports cmp]

# The readout takes DATA a quarter period before a rising edge, and DATA changes once a row.
set_output_delay -clock cclk -max 2.5 [get_ports {data[*]}]
set_output_delay -clock cclk -min 0 [get_ports {data[*]}]
