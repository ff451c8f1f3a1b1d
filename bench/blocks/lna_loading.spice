MOSWUR LNA gain with and without the detector network
.include spice/moswur.spice
.include bench/match.spice

vdd vdd 0 {vdd}

* loaded: rfcore with the baseband amplifier behind it
vrf_l src_l 0 dc 0 ac 2
Rport_l src_l port_l 50
Xmatch_l port_l rf_l match
Xrf rf_l det_p det_n vbias_l vdd 0 rfcore
Xbb det_p det_n bb_p bb_n lat_p lat_n vdd 0 bbamp

* bare: the same bias and LNA with only the output wire
vrf_b src_b 0 dc 0 ac 2
Rport_b src_b port_b 50
Xmatch_b port_b rf_b match
Xbias vbias_b vcas_b vdd 0 tcbias
Xlna rf_b vbias_b vcas_b lna_b vdd 0 lna

.control
op
let gate_offset_mv = 1000*(v(xrf.xlna.gate) - v(vbias_l))
print gate_offset_mv
ac lin 1 868meg 868meg
let lna_out_loaded_db = db(v(xrf.lna_out))
let lna_out_bare_db = db(v(lna_b))
let loading_db = lna_out_bare_db - lna_out_loaded_db
let zin_l = v(port_l)/((v(src_l)-v(port_l))/50)
let zin_b = v(port_b)/((v(src_b)-v(port_b))/50)
let s11_loaded_db = db((zin_l-50)/(zin_l+50))
let s11_bare_db = db((zin_b-50)/(zin_b+50))
print lna_out_loaded_db lna_out_bare_db loading_db s11_loaded_db s11_bare_db
.endc
.end
