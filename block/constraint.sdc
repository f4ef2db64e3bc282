# wg_latch_array constraints

current_design wg_latch_array

# The decoder has no clock of its own, so a virtual clock times its ports.
set period 10.0
create_clock -name vclk -period $period
create_clock -name clk -period $period [get_ports CLK]

# decoder budgets
set_input_delay  [expr {$period * 0.2}] -clock vclk [get_ports RA*]
set_output_delay [expr {$period * 0.2}] -clock vclk [get_ports SEL*]

# Word 0 is written while CLK is high in a cycle that WE0 enables. WE0
# must settle before the rise of CLK that it gates, and WD while the
# latches are open.
set_input_delay  [expr {$period * 0.2}] -clock clk [get_ports WE0]
set_input_delay  [expr {$period * 0.2}] -clock clk [get_ports WD*]
set_output_delay [expr {$period * 0.2}] -clock clk [get_ports WQ0*]

set_input_transition 0.5 [all_inputs]
set_load 0.003 [all_outputs]
