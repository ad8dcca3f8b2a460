current_design tl_rx_ctrl

create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets from the mean register clock arrival
source /opt/signoff/sdc.tcl
set island [at_mean_arrival clk]

# The word sink is registered in the same island. 0.6 ns for its
# clock-to-output and wire leaves 1.4 ns inside.
set_input_delay {*}$island -max 0.6 [get_ports word_ready]
set_input_delay {*}$island -min 0.1 [get_ports word_ready]
set island_outputs [get_ports {word_data[*] word_valid}]
set_output_delay {*}$island -max 0.6 $island_outputs
set_output_delay {*}$island -min 0.0 $island_outputs

# rx_ack drives the untimed acknowledge driver. The 1 ns budget bounds its
# clock-to-output as on the sending island's link outputs.
set_output_delay {*}$island -max 1.0 [get_ports rx_ack]
set_output_delay {*}$island -min 0.0 [get_ports rx_ack]

# The asynchronous and bundled inputs get a zero input delay only so that
# check_setup sees them clocked. Their exceptions follow.
set_input_delay 0 -clock clk [get_ports {done data_out[*] rst_n}]

# done comes from the completion tree unclocked into its two-flop
# synchroniser. Its wire to the first flop is bounded to a quarter period,
# because it adds to every handshake, and it has no hold check.
set done_first [get_pins {done_sync.stage[0]*/D}]
set_max_delay 0.5 -ignore_clock_latency -from [get_ports done] -to $done_first
set_false_path -hold -from [get_ports done] -to $done_first

# rst_n clears every flop asynchronously, directly or through reset_sync, and
# is released through the two reset_sync flops, so none of its paths is timed.
set_false_path -from [get_ports rst_n]

# data_out is stable from before done rises until rx_ack rises, so it has
# held for the two synchroniser clocks when word_data captures it. One period
# bounds the wire well inside that, and the same hold makes the hold check moot.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {data_out[*]}]
set_false_path -hold -from [get_ports {data_out[*]}]
