bbamp differential gain at 1 MHz, detector outputs to stage-2 outputs
.param vdd=1.2

vdd vdd 0 dc {vdd}

* detector outputs at their DC level, 1 V differential
vdet_p det_p 0 dc {vdd-0.41} ac 0.5
vdet_n det_n 0 dc {vdd-0.41} ac 0.5 180

xbb det_p det_n bb_p bb_n lat_p lat_n vdd 0 bbamp

.control
set num_threads=1
ac lin 1 1meg 1meg
let gain_db = db((v(bb_p) - v(bb_n)) / (v(det_p) - v(det_n)))
print gain_db

* upper -3 dB frequency, which the noise-bandwidth capacitors set
ac dec 40 10k 100meg
let response_db = db((v(bb_p) - v(bb_n)) / (v(det_p) - v(det_n)))
let band_db = vecmax(response_db)
let edge_db = band_db - 3
meas ac upper_hz when response_db=edge_db fall=last
let bandwidth_mhz = upper_hz / 1e6
print band_db bandwidth_mhz
.endc

.end
