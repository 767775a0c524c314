# CLOCK
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# core gate drivers and about 60 um of route
set_load 0.02 [all_outputs]
# The core's benches drive SMP and TIE from an inv_1, so no output edge may
# be slower than that gives.
set_max_transition 0.5 [all_outputs]

# ASYNCHRONOUS INPUTS
# interval and rst_n change at any time and each enters through a two-flop
# synchroniser, so setup and hold against clk mean nothing. The zero input
# delay only gives their paths a clock, and the max delay replaces the setup
# and recovery checks. Its 10 ns keep all four interval bits arriving in the
# same cycle and the reset reaching the synchroniser well inside one.
set asynchronous [get_ports {rst_n interval[*]}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
# wake, smp and tie switch the core's gate drivers on this die, which act at
# once and sample nothing. Each edge must arrive within 1 us of clk, a tenth
# of the one-cycle gap that keeps smp and tie apart.
set_output_delay -clock clk -max 9000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
