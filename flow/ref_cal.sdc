# ref_cal constraints
current_design ref_cal

# 2 MHz from the chip, with a 5% setup margin on top of the derate
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# cmp moves only after a strobe that this block launched, so it has a real minimum delay
set_input_delay -clock clk -max 100 [get_ports cmp]
set_input_delay -clock clk -min 2 [get_ports cmp]

# ready and rst_n are asynchronous: bound their wires and drop the hold and removal checks
set_input_delay -clock clk 0 [get_ports {ready rst_n}]
set_max_delay 20 -ignore_clock_latency -from [get_ports {ready rst_n}]
set_false_path -hold -from [get_ports {ready rst_n}]

set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
