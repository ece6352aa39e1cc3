###############################################################################
# Created by write_sdc
###############################################################################
current_design qclk_ctrl
create_clock -name ref -period 10.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.1000 ref
set_propagated_clock [get_clocks {ref}]
create_clock -name fb -period 2.5000 [get_ports {fb}]
set_propagated_clock [get_clocks {fb}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {ref}]\
    -to [get_clocks {fb}] 2.5000
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
