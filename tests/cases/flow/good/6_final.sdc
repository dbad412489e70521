###############################################################################
# Created by write_sdc
###############################################################################
current_design alec_decoder
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[0]}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {drive[0]}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {drive[0]}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {rst_n}] 10.0000
set_false_path -hold\
    -from [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0300 [get_ports {drive[0]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin {Q} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
