# CLOCK
# CLK at 32 MHz; uncertainty for the source's jitter
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# set by logic/post_cts.tcl and logic/seq_flow.tcl, once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATE
# the specification's 5%, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# inputs from outside pins and supply-good's output stage, taken as a small buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# each output drives one shifter's input, 2.5 um2 of 5 V gate (about 8 fF), and its wire
set_load 0.015 [all_outputs]
set_max_fanout 10 [current_design]

# ASYNCHRONOUS INPUTS
# txen and pd are outside pins, pgood and present come from supply-good: none is timed
# to CLK. txen enters through a two-flop synchroniser, the others as asynchronous
# clears of the synchronisers, bias_q and the boost count, so any arrival is legal:
# no hold check, and a bound of their own, not the clock's, that keeps their paths
# to those D and clear pins short.
set async_inputs [get_ports {txen pd pgood present}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay -ignore_clock_latency 5 -from $async_inputs
set_false_path -hold -from $async_inputs

# OUTPUTS
# the shifters take tx_on, rx_on, bias_en and boost unclocked: each settles within
# a period of the edge that launched it
set_output_delay 0 -clock clk [all_outputs]
