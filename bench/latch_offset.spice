* MOSWUR latch input offset through the latch-input coupling
.param vdd=1.2
.param cm={0.6*vdd}

* differential ramp span and slope (V/s), known offsets for the tests
* The coupling lags the drive by slope x 5.3 us, 21 mV at this slope, and the span leaves
* about 55 mV of offset on either side inside both ramps.
.param span=160m
.param slope=4e3
.param t_start=5u
.param t_ramp={span/slope}
.param t_hold=10u
.param t_down={t_start+t_ramp+t_hold}
.param t_stop={t_down+t_ramp}
.param known_p=0
.param known_n=0

* supplies, the latch on its own source
Vlatch vdd_latch 0 {vdd}
Vamp vdd_amp 0 {vdd}
Vaux vdd_aux 0 {vdd}

* 4 MHz clock from a kit buffer
Vclk clk_src 0 PULSE(0 {vdd} 10n 1n 1n 124n 250n)
Xclk clk clk_src vdd_aux 0 sg13g2_buf_2
Cclk clk 0 10f

* stage-2 loads of bbamp, held quiet
XRamp_p vdd_amp bb_p 0 rppd w=1u l=80u b=0     $ 20.6 k, as XRL2p
XRamp_n vdd_amp bb_n 0 rppd w=1u l=80u b=0

* ramp up, hold and ramp down, split evenly between the sides
Vrp ramp_p cm_ramp PWL(0 {-span/4} {t_start} {-span/4} {t_start+t_ramp} {span/4} {t_down} {span/4} {t_stop} {-span/4})
Vrn cm_ramp ramp_n PWL(0 {-span/4} {t_start} {-span/4} {t_start+t_ramp} {span/4} {t_down} {span/4} {t_stop} {-span/4})
Vcm cm_ramp 0 {cm}

* known offsets: each lowers its own side, so it reads as +known_p or -known_n
Vkp ramp_p bias_p {known_p}
Vkn ramp_n bias_n {known_n}

* latch-input coupling of bbamp, same devices and sizes
XClat_p bb_p lat_p cap_cmim w=36.5u l=36.5u     $ 2 pF, as XClat_p
XClat_n bb_n lat_n cap_cmim w=36.5u l=36.5u
XRlat_p lat_p bias_p 0 rhigh w=0.5u l=820u b=0     $ 2.65 M, as XRlat_p
XRlat_n lat_n bias_n 0 rhigh w=0.5u l=820u b=0
Cw_lat_p lat_p 0 5f
Cw_lat_n lat_n 0 5f

Xdut lat_p lat_n clk data vdd_latch 0 latch

* pin difference, filtered over 50 ns so the kickback at the flip does not show
Epin pin_diff 0 lat_p lat_n 1
Rpin pin_diff pin_filtered 50k
Cpin pin_filtered 0 1p

* controller input and its wire
Xload data_buf data vdd_aux 0 sg13g2_buf_1
Cdata data 0 5f

.save v(data) v(ramp_p) v(ramp_n) v(pin_filtered)
.tran 20n {t_stop}
.include latch_offset.meas
.end
