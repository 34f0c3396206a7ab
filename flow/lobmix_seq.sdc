set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports chirp_gap]
set_input_delay {*}$outside -min 0.0 [get_ports chirp_gap]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# range_req and rst_n reach only their two-flop synchronisers. Their delay is bounded to one
# period and they have no hold check. The input delay only lets the timer start the path.
set_input_delay 0.0 -clock clk [get_ports {range_req rst_n}]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports {range_req rst_n}]
set_false_path -hold -from [get_ports {range_req rst_n}]
