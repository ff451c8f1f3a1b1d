MOSWUR supply to latch input rejection at 1 MHz
.include spice/moswur.spice
.include bench/match.spice
.include bench/supply_ac.spice

.control
ac lin 1 1meg 1meg
let vdiff = v(xrx.lat_p) - v(xrx.lat_n)
let rejection_db = -db(vdiff)
let det_cm_db = db((v(xrx.det_p) + v(xrx.det_n))/2)
let det_diff_db = db(v(xrx.det_p) - v(xrx.det_n))
print rejection_db det_cm_db det_diff_db
.endc
.end
