current_design ctrl
create_clock -name clk -period 4000.0000 [get_ports {clk}]
create_clock -name fb -period 2857.0000 [get_ports {fb}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
