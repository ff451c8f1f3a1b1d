* latch block bench: decision time and supply current at 4 MHz
.param vdd=1.2
.param swing=10m
.param cm={0.6*vdd}

* supplies, the latch on its own source
Vlatch vdd_latch 0 {vdd}
Vaux vdd_aux 0 {vdd}
Vcm cm 0 {cm}

* 4 MHz clock through 2 kohm and 10 fF of wire
Vclk clk_src 0 PULSE(0 {vdd} 10n 1n 1n 124n 250n)
Rclk clk_src clk 2k
Cclk clk 0 10f

* baseband stand-in, 1 Mb/s alternating bits of 10 mV differential
Vsp bb_p_src 0 PULSE({cm-swing/4} {cm+swing/4} 100n 1n 1n 999n 2u)
Vsn bb_n_src 0 PULSE({cm+swing/4} {cm-swing/4} 100n 1n 1n 999n 2u)
XRsp bb_p_src bb_p 0 rppd w=1u l=20u b=0
XRsn bb_n_src bb_n 0 rppd w=1u l=20u b=0

* input network, 10 pF and 530 kohm for 30 kHz
XCp bb_p lat_p cap_cmim w=80u l=80u
XCn bb_n lat_n cap_cmim w=80u l=80u
XRbp lat_p cm 0 rhigh w=0.5u l=179u b=0
XRbn lat_n cm 0 rhigh w=0.5u l=179u b=0

Xdut lat_p lat_n clk data vdd_latch 0 latch

* controller input and its wire
Xload data_buf data vdd_aux 0 sg13g2_buf_1
Cdata data 0 5f

.tran 1n 10.1u

* decision time from the clock pin, both directions
.meas tran rise_delay trig v(clk) val={vdd/2} rise=1 td=6.1u targ v(data) val={vdd/2} rise=1 td=6.1u
.meas tran fall_delay trig v(clk) val={vdd/2} rise=1 td=7.1u targ v(data) val={vdd/2} fall=1 td=7.1u
.meas tran decision_ns param='1e9*max(rise_delay, fall_delay)'

* latch supply over 32 whole clock periods
.meas tran latch_current avg i(Vlatch) from=2.01u to=10.01u
.meas tran supply_ua param='-1e6*latch_current'
.end
