# Clock and port constraints of the register logic

# The trim and code port is loaded slowly, so we time it at 20 ns (50 MHz) to leave wide margin.
set clock_period 20.0
set port_share 0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Ports
set port_delay [expr {$clock_period * $port_share}]
set_input_delay $port_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $port_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
