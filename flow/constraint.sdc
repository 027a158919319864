# ingamp_ctrl timing, serial clock at 10 MHz

set clk_period 100.0
set half [expr {$clk_period / 2}]

# clocks
create_clock -name sclk -period $clk_period [get_ports clk]

# cs_n changes half a period away from the rising edges of clk, as sdi does, and its rising
# edge clocks the output registers. A clock of two periods with both edges at the falling
# edges of sclk gives STA both relations, from the shift register and the count to the
# output registers, and from cs_n through the clear of the frame start flag.
create_clock -name frame -period [expr {2 * $clk_period}] -waveform [list $half [expr {3 * $half}]] \
    [get_ports cs_n]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# electrical limits and the ports' surroundings
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.02 [all_outputs]

# sdi changes on the falling edge of clk
set_input_delay -clock sclk -clock_fall -max 10.0 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports sdi]

# rst_n is asserted at any time and released at least half a period away from the edges of
# clk and cs_n, so its paths get a bound and no hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The outputs are static levels for the analog blocks, held to settle within one frame clock.
set_output_delay -clock frame 0.0 [all_outputs]

# derate of the specification
set_timing_derate -early 0.95
set_timing_derate -late 1.05
