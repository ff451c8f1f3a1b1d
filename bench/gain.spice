MOSWUR gain from the matched port to the detector gate at 868 MHz
.include spice/moswur.spice
.include bench/match.spice

vdd vdd 0 {vdd}
* incident wave of 1 V behind the 50 ohm port
vrf src 0 dc 0 ac 2
Rport src port 50
Xmatch port rf_in match
Xrf rf_in det_p det_n vbias_f vdd 0 rfcore
Xbb det_p det_n bb_p bb_n lat_p lat_n vdd 0 bbamp

.control
op
let gate_v = v(xrf.xlna.gate)
let gate_offset_mv = (v(xrf.xlna.gate) - v(vbias_f))*1000
* M1's current as the drop on its degeneration, which an extracted core also has
let rs_drop_mv = v(xrf.xlna.src)*1000
print gate_v gate_offset_mv rs_drop_mv
ac lin 1 868meg 868meg
let gain_db = db(v(xrf.xdet.gate_s))
let lna_out_db = db(v(xrf.lna_out))
let zin = v(port)/((v(src)-v(port))/50)
let s11_db = db((zin-50)/(zin+50))
print gain_db lna_out_db s11_db
.endc
.end
