current_design test_sequencer
create_clock -name tclk -period 125.0000 [get_ports {tclk}]
set_timing_derate -early 0.9500
