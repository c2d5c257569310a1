current_design skitra_seq

set period 20.0
create_clock -name ref_clk -period $period [get_ports ref_clk]
set_clock_uncertainty -setup 0.10 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ref_clk]

# the flow sources this file again once the tree is built, and create_clock
# has then just made the clock ideal again
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks ref_clk]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# the outputs cross the macro to the buffer cells in front of the analog
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# wake and rst_n change at any time and are sampled only by their two-flop
# synchronisers, so they get a bound on their wire and no hold or removal check
set_max_delay 4.0 -ignore_clock_latency -from [get_ports {wake rst_n}]
set_false_path -hold -from [get_ports {wake rst_n}]

# ready is sampled on ref_clk outside the macro; bias_on and drive_on get the
# same window so that the analog sees the three switch together
set_output_delay -clock ref_clk -max [expr {0.2 * $period}] [get_ports {bias_on drive_on ready}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {bias_on drive_on ready}]
