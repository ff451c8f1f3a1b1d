testpad recipe with each worst case in the other order and of the other sign, from two runs
* expect: normal_vbias_error_pct = -0.7
* expect: normal_vbias_margin_pct = 0.3
* expect: normal_bb_error_pct = 0.8
* expect: normal_bb_margin_pct = 0.2
* expect: normal_m1_change_pct = -0.9
* expect: bias_node_v = 0.8
* expect: bias_pad_v = 0.8016
* expect: bias_error_pct = 0.2
* expect: bias_margin_pct = 0.8
* expect: bias_settle_us = 30
* expect: m1_before_ua = 150
* expect: m1_bias_ua = 150.3
* expect: m1_bias_change_pct = 0.2
* expect: m1_after_ua = 150
* expect: m1_after_change_pct = 0
* expect: m1_dip_pct = 50
* expect: m1_bias_settle_us = 25
* expect: m1_recovery_us = 15
* expect: bb_error_pct = -0.6
* expect: bb_margin_pct = 0.4
* expect: bb_swing_error_pct = -2.55
* expect: bb_swing_margin_pct = -1.55
* expect: bb_bit_errors = 1
* expect: ref_bit_errors = 3
.csparam vsupply=1.2
.csparam tstart=2u
.csparam tbit=1u
.csparam tclk=250n
.csparam t_bb_on=0.5u
.csparam t_bias_on=25u
.csparam t_bias_off=125u
.csparam t_stop=175u

* the pad starts high and reads 0.2% high after a 30 us ramp
Vnode_bias node_bias_src 0 0.8
Vpad_bias pad_bias_src 0 pwl(0 0 25u 0 25.001u 1.2 55u 0.808 60u 0.8016 125u 0.8016 126u 0.4 200u 0.4)

* M1 in mA/V: a 50% rise within 1% after 25 us, 150.3 uA in the mode, and a 7% rise
* at the return that is back within 1% after 15 us
Vm1 m1_src 0 pwl(0 0.15 25u 0.15 25.001u 0.225 50u 0.1515 55u 0.1503 125u 0.1503
+ 125.001u 0.1605 140u 0.1515 145u 0.15 200u 0.15)

* baseband: the pad 0.1% high at idle, 0.3% high at bit 5 and 0.6% low at bit 12;
* bit 0 decided wrong, and bits 7 to 9 at the reference
Vnode_bb node_bb_src 0 pwl(0n 0.9 2000n 0.9 2010n 1.1 3000n 1.1 3010n 0.7 4000n 0.7 
+ 4010n 1.1 5000n 1.1 5010n 0.7 6000n 0.7 6010n 1.1 7000n 1.1 7010n 0.7 8000n 0.7 
+ 8010n 1.1 9000n 1.1 9010n 0.7 10000n 0.7 10010n 1.1 11000n 1.1 11010n 0.7 12000n 0.7 
+ 12010n 1.1 13000n 1.1 13010n 0.7 14000n 0.7 14010n 0.7 15000n 0.7 15010n 1.1 16000n 1.1 
+ 16010n 0.7 17000n 0.7 17010n 1.1 18000n 1.1 18010n 0.9 200000n 0.9)
Vpad_bb pad_bb_src 0 pwl(0n 0.9009 2000n 0.9009 2010n 1.1 3000n 1.1 3010n 0.7 4000n 0.7 
+ 4010n 1.1 5000n 1.1 5010n 0.7 6000n 0.7 6010n 1.1 7000n 1.1 7010n 0.7021 8000n 0.7021 
+ 8010n 1.1 9000n 1.1 9010n 0.7 10000n 0.7 10010n 1.1 11000n 1.1 11010n 0.7 12000n 0.7 
+ 12010n 1.1 13000n 1.1 13010n 0.7 14000n 0.7 14010n 0.6958 15000n 0.6958 15010n 1.1 
+ 16000n 1.1 16010n 0.7 17000n 0.7 17010n 1.1 18000n 1.1 18010n 0.9009 200000n 0.9009)
Vdata_ref data_ref_src 0 pwl(0n 0 2000n 0 2010n 1.2 3000n 1.2 3010n 0 4000n 0 4010n 1.2 
+ 5000n 1.2 5010n 0 6000n 0 6010n 1.2 7000n 1.2 7010n 0 8000n 0 8010n 1.2 9000n 1.2 
+ 9010n 1.2 10000n 1.2 10010n 0 11000n 0 11010n 1.2 12000n 1.2 12010n 1.2 13000n 1.2 
+ 13010n 0 14000n 0 14010n 0 15000n 0 15010n 1.2 16000n 1.2 16010n 0 17000n 0 17010n 1.2 
+ 18000n 1.2 18010n 0 200000n 0)
Vdata_bb data_bb_src 0 pwl(0n 0 2000n 0 2010n 0 3000n 0 3010n 0 4000n 0 4010n 1.2 
+ 5000n 1.2 5010n 0 6000n 0 6010n 1.2 7000n 1.2 7010n 0 8000n 0 8010n 1.2 9000n 1.2 
+ 9010n 0 10000n 0 10010n 1.2 11000n 1.2 11010n 0 12000n 0 12010n 1.2 13000n 1.2 13010n 0 
+ 14000n 0 14010n 0 15000n 0 15010n 1.2 16000n 1.2 16010n 0 17000n 0 17010n 1.2 18000n 1.2 
+ 18010n 0 200000n 0)

.control
* baseband and bias from two runs on different time steps, as in the bench
tran 10n 25u 0 2n
let time_bb = time
let pad_bb = v(pad_bb_src)
let node_bb = v(node_bb_src)
let data_bb = v(data_bb_src)
let data_ref = v(data_ref_src)
set baseband_plot = $curplot
tran 10n 175u 0 50n
let pad_bias = v(pad_bias_src)
let node_bias = v(node_bias_src)
let m1 = v(m1_src)*1e-3
let time_bb = {$baseband_plot}.time_bb
let pad_bb = {$baseband_plot}.pad_bb
let node_bb = {$baseband_plot}.node_bb
let data_bb = {$baseband_plot}.data_bb
let data_ref = {$baseband_plot}.data_ref
set normal_vbias_ref = 0.8
set normal_vbias_low = 0.8016
set normal_vbias_high = 0.7944
set normal_bb_ref = 0.9
set normal_bb_low = 0.8973
set normal_bb_high = 0.9072
set normal_m1_ref = 150e-6
set normal_m1_low = 148.65e-6
set normal_m1_high = 150.75e-6
.endc
.include $ROOT/bench/blocks/testpad.meas
.end
