MOSWUR supply ripple at the detector gates at 1 MHz
.include spice/moswur.spice
.include bench/match.spice

* ripple on vdd only, the RF port terminated and quiet, the latch clock held low
* The receiver is moswur's netlist placed here, because signoff maps a probe into the
* extracted rfcore only where the deck itself places rfcore.
vdd vdd 0 dc {vdd} ac 1
Rport port 0 50
Xmatch port rf_in match
Xrf rf_in det_p det_n vbias_f vdd 0 rfcore
Xbb det_p det_n bb_p bb_n lat_p lat_n vdd 0 bbamp
Xlat lat_p lat_n clk data_raw vdd 0 latch
Xdata data data_raw vdd 0 sg13g2_buf_1
Xselb sel_bias_b 0 vdd 0 sg13g2_inv_1
Xselc sel_bb_b 0 vdd 0 sg13g2_inv_1
Xmux vbias_f bb_p sel_bias_b sel_bb_b test_pad vdd 0 testmux
vclk clk 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let gate_cm_db = db((v(xrf.xdet.gate_s) + v(xrf.xdet.gate_r))/2)
let gate_diff_db = db(v(xrf.xdet.gate_s) - v(xrf.xdet.gate_r))
let rejection_db = -db(v(lat_p) - v(lat_n))
print gate_cm_db gate_diff_db rejection_db
.endc
.end
