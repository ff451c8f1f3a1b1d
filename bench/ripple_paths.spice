MOSWUR supply ripple at the detector gates at 1 MHz
.include spice/moswur.spice
.include bench/match.spice
.include bench/supply_ac.spice

.control
ac lin 1 1meg 1meg
let gate_cm_db = db((v(xrx.xrf.xdet.gate_s) + v(xrx.xrf.xdet.gate_r))/2)
let gate_diff_db = db(v(xrx.xrf.xdet.gate_s) - v(xrx.xrf.xdet.gate_r))
print gate_cm_db gate_diff_db
.endc
.end
