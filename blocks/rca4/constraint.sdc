# rca4 timing constraints (issue 2).  The values are the issue's; tests/cases/issue2_spec.tcl
# reads them back through OpenSTA and compares.
current_design rca4

create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty 0.10 [get_clocks clk]

set data_inputs [all_inputs -no_clocks]
set_input_delay  0.80 -clock clk $data_inputs
set_output_delay 0.80 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]
