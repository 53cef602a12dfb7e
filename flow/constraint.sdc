# Read sequencer constraints

# The platform reads the name clk_period to give ABC its target, so keep it
set clk_period 50.0
set io_share 0.2

# Clock from the VDDL domain
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Propagate the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load
# Every output drives one kit buffer or inverter ahead of its level shifter, taken with its wire
# as 20 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# GAIN
set_input_delay -clock clk -max [expr {$clk_period * $io_share}] [get_ports gain]
set_input_delay -clock clk -min 0.0 [get_ports gain]

# Controls to the level shifters
set_output_delay -clock clk -max [expr {$clk_period * $io_share}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# PD
# PD is asynchronous to CLK and only clears release_sync, whose two stages retime its release,
# so its paths carry no input delay and no hold check. They are bounded to one period instead,
# so that a power-down reaches both stages within a cycle.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
