* MOSWUR latch input offset through the latch-input coupling
.param vdd=1.2
.param cm={0.6*vdd}

* differential ramp span and slope (V/s), known offsets for the tests
* The coupling lags the drive by slope x 5.3 us, 21 mV at this slope, and the span leaves
* about 55 mV of offset on either side inside both ramps.
.param span=160m
.param slope=4e3
.param t_start=2u
.param t_ramp={span/slope}
.param t_hold=5u
.param t_down={t_start+t_ramp+t_hold}
.param t_stop={t_down+t_ramp}
.param known_p=0
.param known_n=0

* supplies, the latch on its own source
Vlatch vdd_latch 0 {vdd}
Vamp vdd_amp 0 {vdd}
Vaux vdd_aux 0 {vdd}

* 4 MHz clock from a kit buffer, 1 ns edges drawn in ten segments
* Every segment end is a breakpoint, so no time step spans the switching of the clock chain. With a
* plain 1 ns pulse, 17 of 40 mismatch runs ended in timestep too small at a clock edge.
Vclk clk_src 0 PWL(0n 0 10n 0
+ 10.1n {0.1*vdd} 10.2n {0.2*vdd} 10.3n {0.3*vdd} 10.4n {0.4*vdd} 10.5n {0.5*vdd} 10.6n {0.6*vdd} 10.7n {0.7*vdd} 10.8n {0.8*vdd} 10.9n {0.9*vdd} 11n {1.0*vdd}
+ 135n {vdd} 135.1n {0.9*vdd} 135.2n {0.8*vdd} 135.3n {0.7*vdd} 135.4n {0.6*vdd} 135.5n {0.5*vdd} 135.6n {0.4*vdd} 135.7n {0.3*vdd} 135.8n {0.2*vdd} 135.9n {0.1*vdd} 136n {0.0*vdd}
+ 250n 0) r=0
Xclk clk clk_src vdd_aux 0 sg13g2_buf_2
Cclk clk 0 10f

* stage-2 loads of bbamp, held quiet
XRamp_p vdd_amp bb_p 0 rppd w=1u l=101u b=0     $ 26 k, as XRL2p
XRamp_n vdd_amp bb_n 0 rppd w=1u l=101u b=0

* ramp up, hold and ramp down, split evenly between the sides
Vrp ramp_p cm_ramp PWL(0 {-span/4} {t_start} {-span/4} {t_start+t_ramp} {span/4} {t_down} {span/4} {t_stop} {-span/4})
Vrn cm_ramp ramp_n PWL(0 {-span/4} {t_start} {-span/4} {t_start+t_ramp} {span/4} {t_down} {span/4} {t_stop} {-span/4})
Vcm cm_ramp 0 {cm}

* latch-input coupling of bbamp, same devices and sizes
XClat_p bb_p lat_p cap_cmim w=36.5u l=36.5u     $ 2 pF, as XClat_p
XClat_n bb_n lat_n cap_cmim w=36.5u l=36.5u
XRlat_p lat_p ramp_p 0 rhigh w=0.5u l=820u b=0     $ 2.65 M, as XRlat_p
XRlat_n lat_n ramp_n 0 rhigh w=0.5u l=820u b=0
Cw_lat_p lat_p 0 5f
Cw_lat_n lat_n 0 5f

* known offsets at the latch pins, each lowering its own side, so they read as +known_p and -known_n
Vkp lat_p gate_p {known_p}
Vkn lat_n gate_n {known_n}

Xdut gate_p gate_n clk data vdd_latch 0 latch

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
