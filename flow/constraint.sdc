# Test sequencer, 8 MHz test clock
current_design test_sequencer

set period 125.0
create_clock -name tclk -period $period [get_ports tclk]
set_clock_uncertainty -setup 0.2 [get_clocks tclk]
set_clock_uncertainty -hold 0.05 [get_clocks tclk]

# ports, driven and loaded as by neighbouring logic on the same clock
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]
set_input_delay -clock tclk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock tclk -min 0.0 $inputs
set_output_delay -clock tclk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock tclk -min 0.0 [all_outputs]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
