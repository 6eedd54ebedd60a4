current_design bk_seq

# clock
set clk_period 500
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# once the tree is built, a clock read again must stay propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks CLK]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# KEY drives the first key inverter in bk_tail (6 um of gate) and its wire
set_load 0.02 [get_ports KEY]

# ports
set inputs [get_ports {EN PAT[*]}]
set_input_delay -clock CLK -max 2.0 $inputs
set_input_delay -clock CLK -min 0.1 $inputs
set_output_delay -clock CLK -max 2.0 [get_ports KEY]
set_output_delay -clock CLK -min 0.0 [get_ports KEY]

# EN clears every flop at once and is released through the two-flop synchroniser, so its
# release needs only to reach every flop within one period, before the second stage can set.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports EN]
set_false_path -hold -from [get_ports EN]

# PAT changes only while EN is low, when the index and KEY are held clear, and is first
# sampled on the third rising edge after EN rises. It needs only to settle within one period.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports {PAT[*]}]
set_false_path -hold -from [get_ports {PAT[*]}]
