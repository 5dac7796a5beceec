# Wake-up timer constraints, 200 MHz

current_design wake_timer

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The flow sources this file again once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# EN is asynchronous to CLK. It only clears the registers, and its release
# reaches the counter through the two-flop synchroniser, so we bound its delay
# to one period and take its removal check out.
set_input_delay 0 -clock clk [get_ports en]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# READY feeds the analog wake-up path, which has no clock, so we give it a
# plain budget of a fifth of the period.
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports ready]

# Sign-off derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
