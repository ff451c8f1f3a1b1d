* rfcore: the drawn core
.include lna.spice
.include tcbias.spice
.include detector.spice

.subckt rfcore rf_in det_p det_n vbias_f vdd vss
Xbias vbias_f vcas_f vdd vss tcbias
Xlna rf_in vbias_f vcas_f lna_out vdd vss lna
Xdet lna_out det_p det_n vdd vss detector
.ends rfcore
