source /opt/signoff/sdc.tcl

create_clock -name TCLK -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks TCLK]
set_clock_uncertainty -hold 0.05 [get_clocks TCLK]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# test and in_window have no relation to TCLK and each meets a two-flop synchroniser, so they keep only a bound on their wire
set_input_delay 0 -clock TCLK [get_ports {test in_window}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {test in_window}]
set_false_path -hold -from [get_ports {test in_window}]

# the tester and the level shifters sample the outputs on TCLK
set outside [at_mean_arrival TCLK]
set_output_delay {*}$outside -max 20 [get_ports {tmode tdata pass done}]
set_output_delay {*}$outside -min 0 [get_ports {tmode tdata pass done}]
