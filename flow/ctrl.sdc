current_design ctrl

# CLOCKS
set ref_period 4000
set fb_period  2857   ;# the ring at 3.5 GHz over N = 10

create_clock -name clk -period $ref_period [get_ports clk]
create_clock -name fb  -period $fb_period  [get_ports fb]

# The feedback count reaches the reference domain only as a Gray code through a
# two-register synchroniser, so no path between the two clocks is timed.
set_clock_groups -asynchronous -group {clk} -group {fb}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# PORTS
# The register bus and the analog controls are driven and taken by reference-clock
# logic outside the block, which is given a fifth of the period on each side.
set io_delay [expr {$ref_period * 0.2}]
set_input_delay  $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
