MOSWUR rfcore supply ripple paths at 1 MHz
.include spice/moswur.spice
.include bench/match.spice

vdd vdd 0 dc {vdd} ac 1
Rport port 0 50
Xmatch port rf_in match
Xrx rf_in clk data sel_bias sel_bb test_pad vdd 0 moswur
vclk clk 0 0
vsb sel_bias 0 0
vsc sel_bb 0 0

.control
ac lin 1 1meg 1meg
let lna_dev_db = db(v(xrx.xrf.lna_out) - 1)
let gate_s_dev_db = db(v(xrx.xrf.xdet.gate_s) - 1)
let gate_r_dev_db = db(v(xrx.xrf.xdet.gate_r) - 1)
let vdet_dev_db = db(v(xrx.xrf.xdet.vdet_f) - 1)
let tail_dev_db = db(v(xrx.xrf.xdet.tail) - 1)
let gate_diff_db = db(v(xrx.xrf.xdet.gate_s) - v(xrx.xrf.xdet.gate_r))
let vgs_s_db = db(v(xrx.xrf.xdet.gate_s) - v(xrx.xrf.xdet.tail))
let vgs_r_db = db(v(xrx.xrf.xdet.gate_r) - v(xrx.xrf.xdet.tail))
let det_diff_db = db(v(xrx.det_p) - v(xrx.det_n))
let det_p_dev_db = db(v(xrx.det_p) - 1)
let bb1_diff_db = db(v(xrx.xbb.bb1_p) - v(xrx.xbb.bb1_n))
let bb_diff_db = db(v(xrx.bb_p) - v(xrx.bb_n))
let lat_diff_db = db(v(xrx.lat_p) - v(xrx.lat_n))
print lna_dev_db gate_s_dev_db gate_r_dev_db vdet_dev_db tail_dev_db gate_diff_db vgs_s_db vgs_r_db det_p_dev_db det_diff_db bb1_diff_db bb_diff_db lat_diff_db
let tailmag = mag(v(xrx.xrf.xdet.tail))
let tailph = ph(v(xrx.xrf.xdet.tail))
let gatemag = mag(v(xrx.xrf.xdet.gate_s))
let gateph = ph(v(xrx.xrf.xdet.gate_s))
let trefmag = mag(v(xrx.xrf.xdet.ntref_f))
let vdetmag = mag(v(xrx.xrf.xdet.vdet_f))
let vdetph = ph(v(xrx.xrf.xdet.vdet_f))
print tailmag tailph gatemag gateph trefmag vdetmag vdetph
.endc
.end
