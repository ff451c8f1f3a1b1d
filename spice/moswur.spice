* moswur: receiver top level
.include rfcore.spice
.include bbamp.spice
.include latch.spice
.include testmux.spice

.subckt moswur rf_in clk data sel_bias sel_bb test_pad vdd vss
Xrf rf_in det_p det_n vbias_f vdd vss rfcore
Xbb det_p det_n bb_p bb_n lat_p lat_n vdd vss bbamp
Xlat lat_p lat_n clk data_raw vdd vss latch

* logic interface
* The kit buffer is the controller's input load on the latch.
Xdata data data_raw vdd vss sg13g2_buf_1
Xselb sel_bias_b sel_bias vdd vss sg13g2_inv_1
Xselc sel_bb_b sel_bb vdd vss sg13g2_inv_1
Xmux vbias_f bb_p sel_bias_b sel_bb_b test_pad vdd vss testmux
.ends moswur
