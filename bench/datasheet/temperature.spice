MOSWUR gain at 868 MHz from -40 to 125 C, divider bias and gate held at its 27 C value
.include spice/moswur.spice
.include bench/match.spice

vdd vdd 0 {vdd}
vrf src 0 dc 0 ac 2
Rport src port 50
Xmatch port rf_in match
Xrf rf_in det_p det_n vbias_f vdd 0 rfcore
Xbb det_p det_n bb_p bb_n lat_p lat_n vdd 0 bbamp

* gate hold: a stiff source on vbias_f, left open through 1 Tohm until the 27 C operating
* point is known. Its leak of under 1 pA moves vbias_f by under 1 uV.
vhold hold 0 dc 0
Rhold hold vbias_f 1e12

.control
echo "# bias temp_c gain_db vbias_f_v" > temperature.txt

* divider bias
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
  set temp = $t
  op
  let vbias = v(vbias_f)
  set vbias = $&vbias
  ac lin 1 868meg 868meg
  let gain = db(v(xrf.xdet.gate_s))
  echo "divider $t $&gain $vbias" >> temperature.txt
end

* gate held at the 27 C operating point of this corner
set temp = 27
op
let vroom = v(vbias_f)
alter vhold dc = $&vroom
alter Rhold = 1e-3
op
let vroom = v(vbias_f)
print vroom
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
  set temp = $t
  op
  let vbias = v(vbias_f)
  set vbias = $&vbias
  ac lin 1 868meg 868meg
  let gain = db(v(xrf.xdet.gate_s))
  echo "held $t $&gain $vbias" >> temperature.txt
end
.endc
.end
