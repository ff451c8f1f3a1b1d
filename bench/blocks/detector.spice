MOSWUR detector operating point and step for a 20 mV carrier
.include spice/moswur.spice
.param carrier=20m

* detector on its own supply, loaded by the baseband amplifier
vdet vdd_det 0 {vdd}
vbb vdd_bb 0 {vdd}
Xdet lna_out det_p det_n vdd_det 0 detector
Xbb det_p det_n bb_p bb_n lat_p lat_n vdd_bb 0 bbamp

* LNA output stand-in: its load resistor and 0.2 V drop, carrier on from 1 us
venv env 0 pwl(0 0 1u 0 1.002u 1)
vcarrier carrier_src 0 sin(0 1 868meg)
blna lna_src 0 v = {vdd} - 0.2 + {carrier}*v(env)*v(carrier_src)
XRL lna_src lna_out 0 rppd w=2u l=10.5u b=0

.control
save v(det_p) v(det_n) i(vdet)
tran 1n 2.5u
meas tran detector_ua avg i(vdet) from=0.5u to=0.9u
meas tran det_p_v avg v(det_p) from=0.5u to=0.9u
meas tran det_n_v avg v(det_n) from=0.5u to=0.9u
meas tran on_p avg v(det_p) from=2.3u to=2.5u
meas tran on_n avg v(det_n) from=2.3u to=2.5u
let detector_ua = -detector_ua*1e6
let step_mv = 1000*((on_p - on_n) - (det_p_v - det_n_v))
print detector_ua det_p_v det_n_v step_mv
.endc
.end
