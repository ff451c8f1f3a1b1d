bbamp block bench: 30 mV OOK burst from a detector-like source, AC gains, supply rejection

.param vdd=1.2
.param step=30m
.param hi={0.8+step/2} lo={0.8-step/2} mid=0.8
* The free-running clk can sample up to 125 ns before mid-bit.
.param sample_lead=0
.csparam sample_lead={sample_lead}

* supply
vdd vdd 0 dc {vdd} ac 0

* burst: 2 us idle, 10101010 then 0xA5 MSB first, 1 Mb/s, 20 ns edges
vsrc_p src_p 0 dc {mid} ac 0.5 pwl(0 {mid}
+ 2u {mid} 2.02u {hi}  3u {hi} 3.02u {mid}  4u {mid} 4.02u {hi}  5u {hi} 5.02u {mid}
+ 6u {mid} 6.02u {hi}  7u {hi} 7.02u {mid}  8u {mid} 8.02u {hi}  9u {hi} 9.02u {mid}
+ 10u {mid} 10.02u {hi}  11u {hi} 11.02u {mid}  12u {mid} 12.02u {hi}  13u {hi} 13.02u {mid}
+ 15u {mid} 15.02u {hi}  16u {hi} 16.02u {mid}  17u {mid} 17.02u {hi}  18u {hi} 18.02u {mid})
vsrc_n src_n 0 dc {mid} ac 0.5 180 pwl(0 {mid}
+ 2u {mid} 2.02u {lo}  3u {lo} 3.02u {mid}  4u {mid} 4.02u {lo}  5u {lo} 5.02u {mid}
+ 6u {mid} 6.02u {lo}  7u {lo} 7.02u {mid}  8u {mid} 8.02u {lo}  9u {lo} 9.02u {mid}
+ 10u {mid} 10.02u {lo}  11u {lo} 11.02u {mid}  12u {mid} 12.02u {lo}  13u {lo} 13.02u {mid}
+ 15u {mid} 15.02u {lo}  16u {lo} 16.02u {mid}  17u {mid} 17.02u {lo}  18u {lo} 18.02u {mid})

* detector output impedance
XRdet_p src_p det_p 0 rppd w=0.5u l=78u b=0     $ 40 k load resistor
XRdet_n src_n det_n 0 rppd w=0.5u l=78u b=0
XCdet_p det_p 0 cap_cmim w=26u l=26u     $ 1 pF RF filter
XCdet_n det_n 0 cap_cmim w=26u l=26u

xdut det_p det_n bb_p bb_n lat_p lat_n vdd 0 bbamp

* latch input pair stand-in, on its own supply so it stays out of supply_ua
vlatch latch_d 0 dc {vdd}
XMlat_p latch_d lat_p 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlat_n latch_d lat_n 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* test mux stand-in on bb_p, both gates off
vpad pad 0 dc 0.6
XMmux_n bb_p 0 pad 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMmux_p bb_p latch_d pad latch_d sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1

* stage-1 and total gain
ac dec 50 100 1g
let vin = v(det_p) - v(det_n)
let g1 = db((v(xdut.bb1_p) - v(xdut.bb1_n)) / vin)
let gt = db((v(lat_p) - v(lat_n)) / vin)
meas ac gain1_db max g1
let g1_3db = gain1_db - 3
meas ac bw1_hz when g1 = g1_3db fall = 1
meas ac fc_in_hz when g1 = g1_3db rise = 1
meas ac gain_db max gt
let gt_3db = gain_db - 3
meas ac fc_low_hz when gt = gt_3db rise = 1
let bw1_mhz = bw1_hz / 1e6
let fc_low_khz = fc_low_hz / 1e3
let fc_in_khz = fc_in_hz / 1e3
print bw1_mhz fc_low_khz fc_in_khz

* supply to lat, differential, 1 MHz
alter vsrc_p acmag = 0
alter vsrc_n acmag = 0
alter vdd acmag = 1
ac lin 1 1meg 1meg
let lat_vdd = mag(v(lat_p) - v(lat_n)) / mag(v(vdd))
let psrr_db = -db(lat_vdd)
print psrr_db

* burst
tran 5n 18.5u
let bb1d = v(xdut.bb1_p) - v(xdut.bb1_n)
let bbd = v(bb_p) - v(bb_n)
let latd = v(lat_p) - v(lat_n)
meas tran supply_a avg i(vdd) from = 0.5u to = 1.9u
meas tran bb1_idle find bb1d at = 1.9u
meas tran bb1_peak max bb1d from = 2u to = 3u
meas tran bb_max max bbd from = 2u to = 18.5u
meas tran bb_min min bbd from = 2u to = 18.5u
let supply_ua = -supply_a * 1e6
let bb1_step_mv = (bb1_peak - bb1_idle) * 1e3
let bb_swing_mv = (bb_max - bb_min) * 1e3
print supply_ua bb1_step_mv bb_swing_mv

* margins at mid-bit less sample_lead, sign of the sent bit applied
let k = 0
let worst = 1e3
let worst_a5 = 1e3
foreach bit 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1
  let tk = 2.5e-6 + k * 1e-6 - sample_lead
  meas tran lat_mid$&k find latd at = $&tk
  let m = (2 * $bit - 1) * lat_mid$&k
  if m < worst
    let worst = m
  end
  if k > 7 & m < worst_a5
    let worst_a5 = m
  end
  let k = k + 1
end
let first0_mv = -lat_mid1 * 1e3
let margin_a5_mv = worst_a5 * 1e3
let margin_mv = worst * 1e3
print first0_mv margin_a5_mv margin_mv
.endc

.end
