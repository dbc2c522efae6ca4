create_clock -name clk -period 20 [get_ports clk]

# the flow sources this file again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set inputs [delete_from_list [all_inputs] [get_ports clk]]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 [all_outputs]

# the column's dout and uflag change about 2 ns after the strobe and are sampled one clock later
set_input_delay -clock clk -max 4 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 4 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
