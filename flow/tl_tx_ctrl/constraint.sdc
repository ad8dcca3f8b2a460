current_design tl_tx_ctrl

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

# The word source and the range select are registers of the same island.
# 0.6 ns for their clock-to-output and wire leaves 1.4 ns inside.
set island_inputs [get_ports {word_data[*] word_valid fast}]
set_input_delay {*}$island -max 0.6 $island_inputs
set_input_delay {*}$island -min 0.1 $island_inputs
set_output_delay {*}$island -max 0.6 [get_ports word_ready]
set_output_delay {*}$island -min 0.0 [get_ports word_ready]

# The encoders and range switches are untimed, and data_in is set a clock
# ahead of req_in. A 1 ns output budget keeps the skew of the registered link
# outputs at the pins well inside that clock.
set link_outputs [get_ports {req_in data_in[*] range_fast range_slow}]
set_output_delay {*}$island -max 1.0 $link_outputs
set_output_delay {*}$island -min 0.0 $link_outputs

# The asynchronous inputs get a zero input delay only so that check_setup
# sees them clocked. Every path from them is false.
set_input_delay 0 -clock clk [get_ports {ack rst_n}]

# ack comes back from the receiving island unclocked into its two-flop
# synchroniser. Its wire to the first flop is bounded to a quarter period,
# because it adds to every handshake, and it has no hold check.
set ack_first [get_pins {ack_sync.stage[0]*/D}]
set_max_delay 0.5 -ignore_clock_latency -from [get_ports ack] -to $ack_first
set_false_path -hold -from [get_ports ack] -to $ack_first

# rst_n clears every flop asynchronously, directly or through reset_sync, and
# is released through the two reset_sync flops, so none of its paths is timed.
set_false_path -from [get_ports rst_n]
