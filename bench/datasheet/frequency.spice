MOSWUR gain and return loss from 800 to 940 MHz
.include spice/moswur.spice
.include bench/match.spice

vdd vdd 0 {vdd}
vrf src 0 dc 0 ac 2
Rport src port 50
Xmatch port rf_in match
Xrf rf_in det_p det_n vbias_f vdd 0 rfcore
Xbb det_p det_n bb_p bb_n lat_p lat_n vdd 0 bbamp

.control
ac lin 141 800meg 940meg
let gain_db = db(v(xrf.xdet.gate_s))
let zin = v(port)/((v(src)-v(port))/50)
let s11_db = db((zin-50)/(zin+50))
wrdata frequency.txt gain_db s11_db
meas ac gain_868_db find gain_db at=868meg
meas ac s11_868_db find s11_db at=868meg
.endc
.end
