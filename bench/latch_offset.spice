* latch input offset, slow differential ramp on the bias side of the input network
.param vdd=1.2
.param cm={0.6*vdd}

* ramp span and slope (V/s), known offsets for the tests
.param span=100m
.param slope=4e3
.param t_start=2u
.param t_ramp={span/slope}
.param t_hold=20u
.param t_down={t_start+t_ramp+t_hold}
.param t_stop={t_down+t_ramp}
.param known_p=0
.param known_n=0

* supplies, the latch on its own source
Vlatch vdd_latch 0 {vdd}
Vaux vdd_aux 0 {vdd}

* 4 MHz clock through 2 kohm and 10 fF of wire
Vclk clk_src 0 PULSE(0 {vdd} 10n 1n 1n 124n 250n)
Rclk clk_src clk 2k
Cclk clk 0 10f

* previous stage held quiet
Vquiet quiet 0 {cm}

* ramp up, hold and ramp down, split evenly between the sides
* The hold is about four time constants of the input network, so the down ramp starts from rest like the up ramp
* and lags it by the same amount.
Vrp ramp_p cm_ramp PWL(0 {-span/4} {t_start} {-span/4} {t_start+t_ramp} {span/4} {t_down} {span/4} {t_stop} {-span/4})
Vrn cm_ramp ramp_n PWL(0 {-span/4} {t_start} {-span/4} {t_start+t_ramp} {span/4} {t_down} {span/4} {t_stop} {-span/4})
Vcm cm_ramp 0 {cm}

* known offsets: each lowers its own side, so it reads as +known_p or -known_n
Vkp ramp_p bias_p {known_p}
Vkn ramp_n bias_n {known_n}

* input network, 10 pF and about 550 kohm for 30 kHz
XCp quiet lat_p cap_cmim w=80u l=80u
XCn quiet lat_n cap_cmim w=80u l=80u
XRbp bias_p lat_p 0 rhigh w=0.5u l=165u b=0
XRbn bias_n lat_n 0 rhigh w=0.5u l=165u b=0

Xdut lat_p lat_n clk data vdd_latch 0 latch

* pin difference, filtered over 50 ns so the kickback at the flip does not show
Bpin pin_diff 0 V=v(lat_p)-v(lat_n)
Rpin pin_diff pin_filtered 50k
Cpin pin_filtered 0 1p

* controller input and its wire
Xload data_buf data vdd_aux 0 sg13g2_buf_1
Cdata data 0 5f

.tran 20n {t_stop}
.include latch_offset.meas
.end
