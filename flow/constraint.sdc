# ==========================================================
# constraint.sdc  decimator clock, ports and derate
# ==========================================================

current_design decimator

set period   6.25
set settle   [expr {$period / 4}]
set budget   [expr {$period / 5}]

# ----------------------------------------------------------
# Clock
# ----------------------------------------------------------

create_clock -name clk160 -period $period [get_ports clk160]
set_clock_uncertainty -setup 0.10 [get_clocks clk160]
set_clock_uncertainty -hold  0.05 [get_clocks clk160]

# ----------------------------------------------------------
# Drive, load and derate
# ----------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------
# Ports
# ----------------------------------------------------------

# Port delays count from the registers' mean clock arrival once the tree is
# built, and from the clock port before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk160]

# d changes a quarter period after each clock edge and is sampled on both,
# so it has a quarter period of setup and of hold at every edge.
set samples [get_ports {d[*]}]
set_input_delay {*}$outside -max $settle $samples
set_input_delay {*}$outside -min $settle $samples
set_input_delay {*}$outside -clock_fall -add_delay -max $settle $samples
set_input_delay {*}$outside -clock_fall -add_delay -min $settle $samples

# rst_n only reaches the two-stage reset synchronizer, whose first stage
# holds a constant 1, so a release near the edge is harmless. The release
# keeps a bound through its input delay, and its removal check is dropped.
set_input_delay {*}$outside -max $budget [get_ports rst_n]
set_input_delay {*}$outside -min 0.0     [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0.0     [all_outputs]
