# tune_ctrl: the receiver's 19.2 MHz reference
current_design tune_ctrl

set period 52.08
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# RSTN has an input delay like the others, so that recovery and removal are timed
set inputs [all_inputs -no_clocks]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs

# CMP comes from the comparator's SR latch, which resolves within DECIDE after STROBE
set_input_delay -max [expr {0.4 * $period}] -clock clk [get_ports cmp]

set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 [all_outputs]
