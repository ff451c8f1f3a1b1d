testmux bench recipe on a stand-in mux of known switches, leak and coupling
* expect: ron_bias_kohm = 20
* expect: ron_bb_kohm = 2.5
* expect: leak_bias_pad0_pa = 550
* expect: leak_bias_padvdd_pa = -650
* expect: q_on_fc = 1.2
* expect: q_off_fc = -1.2
* expect: pad_ratio_bb = 0.99651
* expect: settle_bb_ns = 8.531
.subckt sg13g2_inv_1 Y A VDD VSS
* linear, so its output edge is as slow as the 1 ns input edge
B1 Y VSS V = v(VDD, VSS) - v(A, VSS)
.ends
* 20 kohm and 2.5 kohm switches closed by a low select, 1 Gohm from vbias_f
* to the pad, and 1 fF from the bias select to vbias_f
.subckt testmux vbias_f bb_p sel_bias_b sel_bb_b test_pad vdd vss
Sbias vbias_f test_pad vss sel_bias_b bias_switch
Sbb bb_p test_pad vss sel_bb_b bb_switch
Rleak vbias_f test_pad 1G
Cinject sel_bias_b vbias_f 1f
.model bias_switch sw vt=-0.6 vh=0 ron=20k roff=1e15
.model bb_switch sw vt=-0.6 vh=0 ron=2.5k roff=1e15
.ends
.include $ROOT/bench/blocks/testmux.spice
.end
