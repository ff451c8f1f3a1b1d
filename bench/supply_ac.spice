* supply ripple on vdd only, the RF port terminated and quiet, the latch clock held low
vdd vdd 0 dc {vdd} ac 1
Rport port 0 50
Xmatch port rf_in match
Xrx rf_in clk data sel_bias sel_bb test_pad vdd 0 moswur
vclk clk 0 0
vsb sel_bias 0 0
vsc sel_bb 0 0
