MOSWUR test pad read through each mode's tester load, with the receiver behind the mux
.include spice/moswur.spice
.include bench/match.spice
.param pin_dbm=-45
.param t_bb_on=0.5u t_bb_lead=2u tbit=1u tclk=250n
.param tstart={t_bb_on+t_bb_lead} t_bb_off={tstart+17*tbit} t_bb_end={tstart+19*tbit}
.param t_bias_on={t_bb_end+4u} t_bias_hold=2m t_recover=100u
.csparam vsupply={vdd}
.csparam tstart={tstart}
.csparam tbit={tbit}
.csparam tclk={tclk}
.csparam t_bb_on={t_bb_on}
.csparam t_bb_end={t_bb_end}
.csparam t_bias_on={t_bias_on}
.csparam t_bias_off={t_bias_on+t_bias_hold}
.csparam t_stop={t_bias_on+t_bias_hold+t_recover}

* Gear at 1e-3 for the carrier. With the drawn latch, trapezoidal integration stopped at ss_cold
* with "timestep too small" while the latches regenerated after the clock edge at 1.5 us. Gear
* damps the carrier (about 15% of the detector step in the burst deck), but the pad and its
* reference receiver share the run, so the errors read here compare equally damped signals.
.option method=gear reltol=1e-3 rshunt=1e12

vdd vdd 0 {vdd}

* stated tester loads
* bias: source-measure unit forcing 0 A, or a meter in its 10 Gohm range, on 1 m of coax.
* Its output sits at 0 V before the test, the worst start for M1.
Rsmu pad_a 0 1G
Csmu pad_a 0 100p
.ic v(pad_a)=0
* baseband: high-impedance active probe, or a load-board buffer, of 10 Mohm and 1 pF at the pin.
* bb_p sits on 26 kohm loads, so a common 1 Mohm active probe reads about 2.4% low, and 1%
* needs about 3 Mohm. 1 pF lets the pad follow bb_p's 1 us bits.
Rprobe pad_b 0 10Meg
Cprobe pad_b 0 1p
* normal-mode check: the pad held at a rail, open during the transient
Rhold pad_a hold 1e15
Vhold hold 0 0

* one receiver per mode on one carrier, each on its own supply
* Each is the other's reference, because its own mux is off while the other mode runs.
vdd_a vdd_a 0 {vdd}
vdd_b vdd_b 0 {vdd}
vcarrier carrier 0 sin(0 1 868meg)
* burst: preamble 10101010, then 0xA5, MSB first
venv env 0 pwl(0 0 {tstart} 0 {tstart+2n} 1 {tstart+1*tbit} 1
+ {tstart+1*tbit+2n} 0 {tstart+2*tbit} 0 {tstart+2*tbit+2n} 1 {tstart+3*tbit} 1
+ {tstart+3*tbit+2n} 0 {tstart+4*tbit} 0 {tstart+4*tbit+2n} 1 {tstart+5*tbit} 1
+ {tstart+5*tbit+2n} 0 {tstart+6*tbit} 0 {tstart+6*tbit+2n} 1 {tstart+7*tbit} 1
+ {tstart+7*tbit+2n} 0 {tstart+8*tbit} 0 {tstart+8*tbit+2n} 1 {tstart+9*tbit} 1
+ {tstart+9*tbit+2n} 0 {tstart+10*tbit} 0 {tstart+10*tbit+2n} 1 {tstart+11*tbit} 1
+ {tstart+11*tbit+2n} 0 {tstart+13*tbit} 0 {tstart+13*tbit+2n} 1 {tstart+14*tbit} 1
+ {tstart+14*tbit+2n} 0 {tstart+15*tbit} 0 {tstart+15*tbit+2n} 1 {tstart+16*tbit} 1
+ {tstart+16*tbit+2n} 0)
brf src 0 v = 2*sqrt(0.1*pwr(10, {pin_dbm}/10))*v(env)*v(carrier)
Rport_a src port_a 50
Xmatch_a port_a rf_a match
* Receiver a is moswur's netlist placed here, because signoff maps a probe into the
* extracted rfcore only where the deck itself places rfcore. M1's current is read on its
* degeneration resistor (xlna/src, labelled in the layout).
Xrf_a rf_a det_p_a det_n_a vbias_f_a vdd_a 0 rfcore
Xbb_a det_p_a det_n_a bb_p_a bb_n_a lat_p_a lat_n_a vdd_a 0 bbamp
Xlat_a lat_p_a lat_n_a clk_a data_raw_a vdd_a 0 latch
Xdata_a data_a data_raw_a vdd_a 0 sg13g2_buf_1
Xselb_a sel_bias_b_a select_bias vdd_a 0 sg13g2_inv_1
Xselc_a sel_bb_b_a 0 vdd_a 0 sg13g2_inv_1
Xmux_a vbias_f_a bb_p_a sel_bias_b_a sel_bb_b_a pad_a vdd_a 0 testmux
Rport_b src port_b 50
Xmatch_b port_b rf_b match
Xb rf_b clk_b data_b 0 select_bb pad_b vdd_b 0 moswur

* 4 MHz clock with its edges drawn in ten segments, for the baseband run only
vclk clk_gen 0 pwl(0n 0 0.1n {0.1*vdd} 0.2n {0.2*vdd} 0.3n {0.3*vdd} 0.4n {0.4*vdd} 0.5n {0.5*vdd} 0.6n {0.6*vdd} 0.7n {0.7*vdd} 0.8n {0.8*vdd} 0.9n {0.9*vdd} 1.0n {1.0*vdd}
+ 125n {vdd} 125.1n {0.9*vdd} 125.2n {0.8*vdd} 125.3n {0.7*vdd} 125.4n {0.6*vdd} 125.5n {0.5*vdd} 125.6n {0.4*vdd} 125.7n {0.3*vdd} 125.8n {0.2*vdd} 125.9n {0.1*vdd} 126.0n {0.0*vdd}
+ 250n 0) r=0
Rclk clk_gen clk_src 50
Xclk_a clk_a clk_src vdd 0 sg13g2_buf_2
Xclk_b clk_b clk_src vdd 0 sg13g2_buf_2

* mode selects from a controller output cell, 1 ns edges
vsel_bb sel_bb_src 0 pwl(0 0 {t_bb_on} 0 {t_bb_on+1n} {vdd} {t_bb_off} {vdd} {t_bb_off+1n} 0)
Xsel_bb select_bb sel_bb_src vdd 0 sg13g2_buf_1
vsel_bias sel_bias_pwl 0 pwl(0 0 {t_bias_on} 0 {t_bias_on+1n} {vdd}
+ {t_bias_on+t_bias_hold} {vdd} {t_bias_on+t_bias_hold+1n} 0)
* held at vdd for the operating point that finds M1's current, at 0 otherwise
vforce_bias sel_bias_src sel_bias_pwl 0
Xsel_bias select_bias sel_bias_src vdd 0 sg13g2_buf_1

.control
* normal mode with the pad held at vss, then at vdd. Receiver b is the reference.
alter rhold 1
op
let value = v(vbias_f_a)
set normal_vbias_low = $&value
let value = v(bb_p_a)
set normal_bb_low = $&value
let value = i(vdd_b) - i(vdd_a)
set supply_low = $&value
let value = v(xrf_a.xlna.src)
set source_low = $&value
let value = v(xb.vbias_f)
set normal_vbias_ref = $&value
let value = v(xb.bb_p)
set normal_bb_ref = $&value
alter vhold dc = $&vsupply
op
let value = v(vbias_f_a)
set normal_vbias_high = $&value
let value = v(bb_p_a)
set normal_bb_high = $&value
let value = i(vdd_b) - i(vdd_a)
set supply_high = $&value

* M1's current: bias mode with the pad held at vss turns M1 off, and the supply of
* receiver a then falls by M1's current less what the divider sends into the pad.
* The bias run scales it by the drop on M1's degeneration resistor.
alter vhold dc = 0
alter vforce_bias dc = $&vsupply
op
let m1_normal = i(vdd_a) - i(vdd_b) + i(vhold)
let value = m1_normal
set normal_m1_ref = $&value
let value = m1_normal + $supply_low
set normal_m1_low = $&value
let value = m1_normal + $supply_high
set normal_m1_high = $&value
alter vforce_bias dc = 0
alter rhold 1e15

* baseband mode through a burst
save v(pad_b) v(bb_p_a) v(data_b) v(data_a)
tran 1n $&t_bb_end
rusage time totaltime tranpoints accept rejected
let time_bb = time
let pad_bb = v(pad_b)
let node_bb = v(bb_p_a)
let data_bb = v(data_b)
let data_ref = v(data_a)
set baseband_plot = $curplot

* bias mode and the return to normal, without clock or carrier
* The clock's breakpoints held the step near 2 ns over the whole bias run, so it stops.
* Without the carrier, gear at 1e-4 is used. Trapezoidal at 1e-3 left the mux's select
* inverters drawing about 0.5 uA for a millisecond after the mode ended.
alter @vclk[pwl] = [ 0 0 1 0 ]
alter @venv[pwl] = [ 0 0 1 0 ]
alter @vsel_bb[pwl] = [ 0 0 1 0 ]
option method=gear reltol=1e-4
save v(pad_a) v(xb.vbias_f) v(xrf_a.xlna.src)
tran 1n $&t_stop 0 200n
rusage time totaltime tranpoints accept rejected
let pad_bias = v(pad_a)
let node_bias = v(xb.vbias_f)
let m1 = $normal_m1_ref*v(xrf_a.xlna.src)/$source_low
let time_bb = {$baseband_plot}.time_bb
let pad_bb = {$baseband_plot}.pad_bb
let node_bb = {$baseband_plot}.node_bb
let data_bb = {$baseband_plot}.data_bb
let data_ref = {$baseband_plot}.data_ref
.endc
.include testpad.meas
.end
