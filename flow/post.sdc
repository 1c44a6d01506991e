create_clock -name clk -period 20.0 [get_ports clk]

# macro pins, whose setup is at most 169 ps and hold negative at every corner (datasheet, Input timing)
set macro_pins [get_ports {macro_csb macro_web macro_addr[*] macro_din[*] macro_vhl_sel}]
set_output_delay -clock clk -max 0.2 $macro_pins
set_output_delay -clock clk -min 0.0 $macro_pins

# dout is held until the next read and valid within the specification's access time of 5.0 ns
set_input_delay -clock clk -max 5.0 [get_ports {macro_dout[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {macro_dout[*]}]

# user side, from and to flip-flops on the same clock
set user_pins [get_ports {user_csb user_web user_addr[*] user_din[*]}]
set_input_delay -clock clk -max 4.0 $user_pins
set_input_delay -clock clk -min 0.0 $user_pins
set_output_delay -clock clk -max 4.0 [get_ports {post_done post_fail}]
set_output_delay -clock clk -min 0.0 [get_ports {post_done post_fail}]

set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# reset is asserted asynchronously and released through the two-stage synchronizer, so
# only the synchronizer's output is timed
set_false_path -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
