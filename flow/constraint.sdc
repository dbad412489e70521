create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [get_ports {code[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]
set_load 0.03 [get_ports {drive[*]}]

# code from registers on the same clock
# the minimum is a fast clock-to-output with the sending tree's own latency left out
set_input_delay -max 4.0 -clock clk [get_ports {code[*]}]
set_input_delay -min 0.3 -clock clk [get_ports {code[*]}]

# level shifters and switches take the second half of the period, with no hold need
set_output_delay -max 10.0 -clock clk [get_ports {drive[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {drive[*]}]

# rst_n is asynchronous and released through two synchroniser stages, so only
# its delay to the first stage is bounded
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
