# KAYCOL trim logic constraints

# Clock at the row strobe
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs and load the outputs
# Each output meets one inverter and one steering gate in the trim DAC, under 20 fF with the wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Time the ports against the rising edge at the clk port
# The latch and the row timing see CLK there, ahead of this block's tree, so no latency is added.

# Q changes just after the latch fires on the rising edge and settles within a quarter period.
set_input_delay -clock clk -max 25 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# The row timing launches START and rst_n from the rising edge, at most a quarter period late.
set_input_delay -clock clk -max 25 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0 [get_ports {start rst_n}]

# The code must reach the DAC and the row timing a quarter period before the next strobe.
set_output_delay -clock clk -max 25 [all_outputs]

# The DAC and the CAL switch capture nothing, so the outputs need no hold time.
set_output_delay -clock clk -min 0 [all_outputs]
