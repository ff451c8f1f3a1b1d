* test controller in Verilator through d_cosim, with its pins on bridges
.subckt controller clk rst_n data tst_clk tst_din sel_bias sel_bb tst_dout
Ain [clk rst_n data tst_clk tst_din] [clk_d rst_n_d data_d tst_clk_d tst_din_d] to_logic
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
Acontroller [clk_d rst_n_d data_d tst_clk_d tst_din_d] [sel_bias_d sel_bb_d tst_dout_d] controller_model
.model controller_model d_cosim simulation="$ROOT/build/cosim/test_controller_cosim.so"
Aout [sel_bias_d sel_bb_d tst_dout_d] [sel_bias sel_bb tst_dout] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.ends controller
