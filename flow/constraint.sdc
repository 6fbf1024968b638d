current_design trim_search

set clock_period 100.0
set port_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# rst_n clears every flop directly, and its release keeps the same budget as any input
set_input_delay $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]

# the Liberty files give no fanout limit
set_max_fanout 10 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
