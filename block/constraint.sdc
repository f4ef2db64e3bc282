# wg_latch_array constraints

current_design wg_latch_array

# The decoder has no clock of its own, so a virtual clock times its ports.
set period 10.0
create_clock -name vclk -period $period

# Word 0's latches open while GATE0 is high.
create_clock -name gate0 -period $period [get_ports GATE0]

# port budgets
set_input_delay  [expr {$period * 0.2}] -clock vclk [get_ports RA*]
set_output_delay [expr {$period * 0.2}] -clock vclk [get_ports SEL*]
set_input_delay  [expr {$period * 0.2}] -clock gate0 [get_ports WD*]
set_output_delay [expr {$period * 0.2}] -clock gate0 [get_ports WQ0*]
set_input_transition 0.5 [all_inputs]
set_load 0.003 [all_outputs]
