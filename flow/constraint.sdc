# Test controller timing

current_design test_controller

set clk_period 250

create_clock -name clk -period $clk_period [get_ports clk]

# Input drive and output load
# data comes through a kit buffer, sel_bias and sel_bb each drive one sg13g2_inv_1
# (2.7 fF), and tst_dout gets twice their load for its longer route to the pad.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [get_ports {sel_bias sel_bb}]
set_load 0.010 [get_ports tst_dout]

# Latch decision
# The latch decides on the clk rise and the controller takes data on the next one. The
# minimum delay of 0 is safe because the latch's clk-to-data delay is always positive,
# and it leaves the flow to repair the race against the first flop's clock at every
# corner pairing. The maximum is a generous 100 ns, and setup still has about 148 ns
# of slack.
set_input_delay -clock clk -min 0 [get_ports data]
set_input_delay -clock clk -max 100 [get_ports data]

# Asynchronous inputs
# The tester drives tst_clk with no relation to clk, and it passes two flops before it is used.
set_false_path -from [get_ports tst_clk]
# tst_din changes on the falls of tst_clk and passes three flops, so it is asynchronous too.
set_false_path -from [get_ports tst_din]
# Reset asserts at once and is released through the two-flop reset synchroniser.
set_false_path -from [get_ports rst_n]

# Outputs
# sel_bias and sel_bb set static switches in the test mux, which are read microseconds
# after a command, so half a period is ample for the pin.
set_output_delay -clock clk -max [expr {$clk_period / 2.0}] [get_ports {sel_bias sel_bb}]
set_output_delay -clock clk -min 0 [get_ports {sel_bias sel_bb}]
# The synchronisers take three clk of the 1 us that the tester allows for tst_dout after
# its clock rise, so the pin must follow its flop within the same period.
set_output_delay -clock clk -max 0 [get_ports tst_dout]
set_output_delay -clock clk -min 0 [get_ports tst_dout]
