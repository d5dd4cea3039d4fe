###############################################################################
# Created by write_sdc
###############################################################################
current_design decimator
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk160 -period 6.2500 [get_ports {clk160}]
set_clock_uncertainty -setup 0.1000 clk160
set_clock_uncertainty -hold 0.0500 clk160
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {d[1]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {d[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
