current_design yerlatch_ctrl

create_clock -name clk -period 10.0 [get_ports clk]

set user_inputs [get_ports {rst_n cs we addr[*] din[*]}]
set core_inputs [get_ports {core_dout[*]}]
set core_outputs [get_ports {core_cs core_we core_addr[*] core_din[*] code[*]}]
set user_outputs [get_ports {ready cal_fail cal_code[*]}]

# user side: a user's flops on the rising edge (kit flop clk-to-q at the fast corner
# for the early figure)
set_input_delay -max 3.0 -clock clk $user_inputs
set_input_delay -min 0.15 -clock clk $user_inputs
set_output_delay -max 3.0 -clock clk $user_outputs
set_output_delay -min 0.0 -clock clk $user_outputs

# core_dout comes from the output latch during the high phase, no later than the
# specification's 5 ns access and no sooner than 0.5 ns after the rising edge
set_input_delay -max 5.0 -clock clk $core_inputs
set_input_delay -min 0.5 -clock clk $core_inputs

# the core's input latches are open while clk is low and close on the rising edge.
# Latch D to Q (up to 0.7 ns at ss_n40C_1v60) and the predecoders (0.3 ns) must
# settle before wl_en, which follows the edge by about 0.5 ns, so the outputs settle
# 1 ns ahead of the edge. They hold 0.5 ns after it, past the core's clock buffer
set_output_delay -max 1.0 -clock clk $core_outputs
set_output_delay -min -0.5 -clock clk $core_outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $user_inputs $core_inputs]
set_load 0.01 [all_outputs]

# on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
