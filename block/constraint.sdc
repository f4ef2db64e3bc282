# wg_latch_array constraints

current_design wg_latch_array

# The decoder has no clock of its own, so a virtual clock times its ports.
set period 10.0
create_clock -name vclk -period $period

# port budgets
set_input_delay  [expr {$period * 0.2}] -clock vclk [all_inputs]
set_output_delay [expr {$period * 0.2}] -clock vclk [all_outputs]
set_input_transition 0.5 [all_inputs]
set_load 0.003 [all_outputs]
