MOSWUR supply rejection with a 3 mV threshold offset in the detector
.include spice/moswur.spice
.include bench/match.spice

* ripple enters on vdd only; the RF port is terminated and quiet
* Each ac run starts a new plot, so its figures are printed at once.
vdd vdd 0 dc {vdd} ac 1
Rport port 0 50
Xmatch port rf_in match
Xrx rf_in clk data sel_bias sel_bb test_pad vdd 0 moswur
vclk clk 0 0
vsb sel_bias 0 0
vsc sel_bb 0 0

.control
* nominal
ac lin 1 1meg 1meg
let rejection_nominal_db = -db(v(xrx.lat_p) - v(xrx.lat_n))
print rejection_nominal_db

* one signal-side device alone
alter n.xrx.xrf.xdet.xms1.nsg13_lv_nmos delvto=3m
ac lin 1 1meg 1meg
let rejection_one_db = -db(v(xrx.lat_p) - v(xrx.lat_n))
let det_cm_db = db((v(xrx.det_p) + v(xrx.det_n))/2)
let det_diff_db = db(v(xrx.det_p) - v(xrx.det_n))
let gate_cm_db = db((v(xrx.xrf.xdet.gate_s) + v(xrx.xrf.xdet.gate_r))/2)
let gate_diff_db = db(v(xrx.xrf.xdet.gate_s) - v(xrx.xrf.xdet.gate_r))
print rejection_one_db det_cm_db det_diff_db gate_cm_db gate_diff_db

* both signal-side devices
alter n.xrx.xrf.xdet.xms2.nsg13_lv_nmos delvto=3m
ac lin 1 1meg 1meg
let rejection_branch_db = -db(v(xrx.lat_p) - v(xrx.lat_n))
print rejection_branch_db
.endc
.end
