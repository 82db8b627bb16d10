current_design align

create_clock -name clk -period 100 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# stage comparators
set after_rise [get_ports {high[2] high[4] high[6] high[8] low[2] low[4] low[6] low[8]}]
set after_fall [get_ports {high[1] high[3] high[5] high[7] low[1] low[3] low[5] low[7] flash[*]}]

# each comparator changes 2.5 to 10 ns after the edge that latches it, even stages after the rise of clk, odd stages and the flash after its fall
set_input_delay -clock clk -min 2.5 $after_rise
set_input_delay -clock clk -max 10 $after_rise
set_input_delay -clock clk -clock_fall -min 2.5 $after_fall
set_input_delay -clock clk -clock_fall -max 10 $after_fall

# reset comes from, and code goes to, logic on the rising edge of clk, which has 20 ns of the period
set_input_delay -clock clk -min 0 [get_ports reset]
set_input_delay -clock clk -max 20 [get_ports reset]
set_output_delay -clock clk -min 0 [get_ports {code[*]}]
set_output_delay -clock clk -max 20 [get_ports {code[*]}]
