* bbamp stand-in with known gains, corners, offset and supply current
* Set by the test: fake_in_fc (Hz), fake_lat_gain, fake_lat_offset (V), fake_lat_slope (V/s).
.subckt bbamp det_p det_n bb_p bb_n lat_p lat_n vdd vss
Ein vin vss det_p det_n 1

* stage 1: x5, high-pass at fake_in_fc, low-pass at 20 MHz
Cin vin hp1 1n
Rin hp1 vss {1/(6.283185*fake_in_fc*1n)}
Eg1 g1 vss hp1 vss 5
Rlp g1 bb1d 1k
Clp bb1d vss {1/(6.283185*1k*20meg)}
Bbb1p bb1_p vss V = 0.8 + 0.5*v(bb1d)
Bbb1n bb1_n vss V = 0.8 - 0.5*v(bb1d)

* stage 2: x2 on bb1
Bbbp bb_p vss V = 0.9 + v(bb1d)
Bbbn bb_n vss V = 0.9 - v(bb1d)

* lat: fake_lat_gain from the input, high-pass at 150 Hz, plus a ramp and 1% of vdd above 1 kHz
Chp2 vin hp2 1n
Rhp2 hp2 vss {1/(6.283185*150*1n)}
Vramp ramp vss pwl(0 {fake_lat_offset} 20u {fake_lat_offset + 20u*fake_lat_slope})
Cvdd vdd hvdd 1n
Rvdd hvdd vss {1/(6.283185*1k*1n)}
Blatd latd vss V = {fake_lat_gain}*v(hp2) + v(ramp) + 0.01*v(hvdd)
Blatp lat_p vss V = 0.6 + 0.5*v(latd)
Blatn lat_n vss V = 0.6 - 0.5*v(latd)

Isupply vdd vss 60u
.ends bbamp
