current_design test_sequencer
create_clock -name tclk -period 125.0000 [get_ports {tclk}]
set_clock_uncertainty -setup 0.2000 tclk
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
