current_design tdc_logic

# CLOCK
set period 20.0
create_clock -name clk -period $period [get_ports clk]

# PORTS
set io_delay [expr {0.2 * $period}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# clka and rst_n are asynchronous to clk and enter through the FSM's own
# synchronisers, so their first stage is not timed.
set_false_path -from [get_ports {clka rst_n}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
