# slitau_ctrl, 100 MHz

create_clock -name clk -period 10 [get_ports clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Asynchronous inputs
# pwm_a, pwm_b, pwm_diff and diff each enter a two-flop synchroniser, and rst_n and en clear
# the release synchroniser. Their edges come at any phase of clk, so only a bound of half a
# period to the first stage is kept and hold is not checked.
set async_inputs [get_ports {pwm_a pwm_b pwm_diff diff rst_n en}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# Every output comes straight from a register. The host samples count, sign, valid and locked on
# clk, and the ladders and the excitation buffer take code and exc without a clock, so all of them
# get the host's budget, counted from the mean clock arrival at the registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
