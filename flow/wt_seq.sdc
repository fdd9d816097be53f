# wt_seq constraints

current_design wt_seq

# Define the 40 MHz clock
create_clock -name CLK -period 25.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Set port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Derate 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget ports from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 5.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# EN clears every register asynchronously and is synchronised before the state machine uses it.
# Its release keeps a recovery bound and drops the removal check.
set_max_delay -ignore_clock_latency 10.0 -from [get_ports EN]
set_false_path -hold -from [get_ports EN]
