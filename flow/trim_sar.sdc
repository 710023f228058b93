# clock, in ns
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]

# ideal until the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drive and load, pF
# every output feeds one sg13g2_buf_2 toward the analog blocks
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator decision
# dout leaves the decision latch on VDDL after the rising edge and is taken at
# the falling edge. The comparator is given 0.4 of the period (its decision
# took at most 14 ns at the crossings of the ranges), so the logic keeps 0.1.
set_input_delay -clock clk -max [expr {0.4 * $clk_period}] [get_ports dout]
set_input_delay -clock clk -min 0 [get_ports dout]

# trial code and mode
# cal, half and trim change at the falling edge. They must reach the DAC, calsw
# and the comparator while calsw still holds OUT1 at VREP (at least 78 ns past
# the falling edge), because the first stage integrates for the rest of the low
# phase. The logic is given 0.02 of the period, which leaves the DAC about 60 ns
# inside the hold. ready goes to the chip's own logic and takes the same budget.
set_output_delay -clock clk -max [expr {0.48 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# enable
# en resets every register at once, and its release reaches the search only
# through the two-flop synchroniser, so the release is bounded to half a period
# and has no hold check.
set_input_delay -clock clk 0 [get_ports en]
set_max_delay -ignore_clock_latency -from [get_ports en] [expr {0.5 * $clk_period}]
set_false_path -hold -from [get_ports en]
