# pp_sequencer: 50 MHz, tester and filter ports at 20 % of the period

current_design pp_sequencer

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 $inputs

# 5 % on every cell and net, late paths slower and early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
