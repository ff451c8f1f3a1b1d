testpad recipe on a run that stops before its recovery window ends
* expect: Error: the run ends before the recovery window
* absent: normal_vbias_error_pct
* absent: bias_error_pct
* absent: m1_after_ua
* absent: m1_recovery_us
* absent: bb_error_pct
.csparam vsupply=1.2
.csparam tstart=2u
.csparam tbit=1u
.csparam tclk=250n
.csparam t_bb_on=0.5u
.csparam t_bias_on=25u
.csparam t_bias_off=125u
.csparam t_stop=175u

Vbias bias_src 0 0.8
Vm1 m1_src 0 0.15
Vbb bb_src 0 pwl(0 0.9 2u 0.9 2.01u 1.1 3u 1.1 3.01u 0.9)
Vdata data_src 0 0

.control
tran 10n 150u
let time_bb = time
let pad_bias = v(bias_src)
let node_bias = v(bias_src)
let m1 = v(m1_src)*1e-3
let pad_bb = v(bb_src)
let node_bb = v(bb_src)
let data_bb = v(data_src)
let data_ref = v(data_src)
set normal_vbias_ref = 0.8
set normal_vbias_low = 0.8
set normal_vbias_high = 0.8
set normal_bb_ref = 0.9
set normal_bb_low = 0.9
set normal_bb_high = 0.9
set normal_m1_ref = 150e-6
set normal_m1_low = 150e-6
set normal_m1_high = 150e-6
.endc
.include $ROOT/bench/blocks/testpad.meas
.end
