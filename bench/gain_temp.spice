MOSWUR gain at 868 MHz from -40 to 125 C
.include spice/moswur.spice
.include bench/match.spice

vdd vdd 0 {vdd}
vrf src 0 dc 0 ac 2
Rport src port 50
Xmatch port rf_in match
Xrf rf_in det_p det_n vbias_f vdd 0 rfcore
Xbb det_p det_n bb_p bb_n lat_p lat_n vdd 0 bbamp

.control
let temps = vector(7)
let gains = vector(7)
let gates = vector(7)
let boosts = vector(7)
let k = 0
foreach t -40 -12.5 15 42.5 70 97.5 125
  set temp = $t
  op
  let gates[k] = v(xrf.xlna.gate)
  let boosts[k] = v(xrf.xlna.gate) - v(xrf.xbias.nmr)
  ac lin 1 868meg 868meg
  let gains[k] = db(v(xrf.xdet.gate_s))
  let temps[k] = $t
  let k = k + 1
end
let gain_cold_db = gains[0]
let gain_room_db = gains[2]
let gain_hot_db = gains[6]
let gate_rise_mv = (gates[6] - gates[0])*1000
let boost_rise_mv = (boosts[6] - boosts[0])*1000
let variation_db = vecmax(gains) - vecmin(gains)
print gain_cold_db gain_room_db gain_hot_db gate_rise_mv boost_rise_mv variation_db
.endc
.end
