testmux bench recipe on a stand-in mux whose bias switch never closes
* expect: Error: no current through the bias gate
* absent: ron_bias_kohm
* absent: ron_bb_kohm
.subckt sg13g2_inv_1 Y A VDD VSS
* linear, so its output edge is as slow as the 1 ns input edge
B1 Y VSS V = v(VDD, VSS) - v(A, VSS)
.ends
* the bias switch needs a select below -5 V, so it stays open
.subckt testmux vbias_f bb_p sel_bias_b sel_bb_b test_pad vdd vss
Sbias vbias_f test_pad vss sel_bias_b bias_switch
Sbb bb_p test_pad vss sel_bb_b bb_switch
Rleak vbias_f test_pad 1G
Cinject sel_bias_b vbias_f 1f
.model bias_switch sw vt=5 vh=0 ron=20k roff=1e15
.model bb_switch sw vt=-0.6 vh=0 ron=2.5k roff=1e15
.ends
.include $ROOT/bench/blocks/testmux.spice
.end
