# conv_ctrl at 100 MHz

set period 10.0
create_clock -name clk -period $period [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set host_inputs [get_ports {rst_n start pair[*] threshold[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay -clock clk -max 2.0 $host_inputs
set_input_delay -clock clk -min 0.0 $host_inputs

# The sense amplifier's latch changes dec up to 5 ns after the rising edge, the end of its
# evaluation half
set_input_delay -clock clk -max 5.0 [get_ports dec]
set_input_delay -clock clk -min 0.5 [get_ports dec]

set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
