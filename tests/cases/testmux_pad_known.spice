testpad recipe on known waveforms: settling ramps, level errors, a spike and two flipped bits
* expect: normal_vbias_error_pct = -0.5
* expect: normal_vbias_margin_pct = 0.5
* expect: normal_bb_error_pct = -0.4
* expect: normal_bb_margin_pct = 0.6
* expect: normal_m1_change_pct = 0.6
* expect: bias_node_v = 0.8
* expect: bias_pad_v = 0.796
* expect: bias_error_pct = -0.5
* expect: bias_margin_pct = 0.5
* expect: bias_settle_us = 39.799
* expect: m1_before_ua = 150
* expect: m1_bias_ua = 149.4
* expect: m1_bias_change_pct = -0.4
* expect: m1_after_ua = 150
* expect: m1_after_change_pct = 0
* expect: m1_dip_pct = -90
* expect: m1_bias_settle_us = 20
* expect: m1_recovery_us = 10
* expect: bb_error_pct = -0.89197
* expect: bb_margin_pct = 0.10803
* expect: bb_swing_error_pct = -4.2878
* expect: bb_swing_margin_pct = -3.2878
* expect: bb_bit_errors = 2
* expect: ref_bit_errors = 0
.csparam vsupply=1.2
.csparam tstart=2u
.csparam tbit=1u
.csparam tclk=250n
.csparam t_bb_on=0.5u
.csparam t_bias_on=25u
.csparam t_bias_off=125u
.csparam t_stop=175u

* vbias_f at 0.8 V, read after a 40 us ramp at 0.5% low
Vnode_bias node_bias_src 0 0.8
Vpad_bias pad_bias_src 0 pwl(0 0 25u 0 65u 0.796 125u 0.796 126u 0.4 200u 0.4)

* M1 in mA/V: 150 uA, a dip to 15 uA that is back within 1% after 20 us, 149.4 uA in
* the mode, and a 7% step at the return that is back within 1% after 10 us
Vm1 m1_src 0 pwl(0 0.15 25u 0.15 25.001u 0.015 45u 0.1485 55u 0.1494 125u 0.1494
+ 125.001u 0.1395 135u 0.1485 145u 0.15 200u 0.15)

* baseband at 0.9 V idle, 1.1 V and 0.7 V bits, the pad 0.1% low at idle, 0.6% high
* at bit 5 and 0.3% low at bit 12; bits 3 and 14 decided wrong. A 49.5 mV, 100 ns
* spike on the reference in bit 8 adds 9.9 mV to its mean there, and a point read
* at either end of the period would miss it.
Vnode_bb node_bb_src 0 pwl(0n 0.9 2000n 0.9 2010n 1.1 3000n 1.1 3010n 0.7 4000n 0.7 
+ 4010n 1.1 5000n 1.1 5010n 0.7 6000n 0.7 6010n 1.1 7000n 1.1 7010n 0.7 8000n 0.7 
+ 8010n 1.1 9000n 1.1 9010n 0.7 10000n 0.7 10010n 1.1 10700n 1.1 10750n 1.1495 10800n 1.1
+ 11000n 1.1 11010n 0.7 12000n 0.7
+ 12010n 1.1 13000n 1.1 13010n 0.7 14000n 0.7 14010n 0.7 15000n 0.7 15010n 1.1 16000n 1.1 
+ 16010n 0.7 17000n 0.7 17010n 1.1 18000n 1.1 18010n 0.9 200000n 0.9)
Vpad_bb pad_bb_src 0 pwl(0n 0.8991 2000n 0.8991 2010n 1.1 3000n 1.1 3010n 0.7 4000n 0.7 
+ 4010n 1.1 5000n 1.1 5010n 0.7 6000n 0.7 6010n 1.1 7000n 1.1 7010n 0.7042 8000n 0.7042 
+ 8010n 1.1 9000n 1.1 9010n 0.7 10000n 0.7 10010n 1.1 11000n 1.1 11010n 0.7 12000n 0.7 
+ 12010n 1.1 13000n 1.1 13010n 0.7 14000n 0.7 14010n 0.6979 15000n 0.6979 15010n 1.1 
+ 16000n 1.1 16010n 0.7 17000n 0.7 17010n 1.1 18000n 1.1 18010n 0.8991 200000n 0.8991)
Vdata_ref data_ref_src 0 pwl(0n 0 2000n 0 2010n 1.2 3000n 1.2 3010n 0 4000n 0 4010n 1.2 
+ 5000n 1.2 5010n 0 6000n 0 6010n 1.2 7000n 1.2 7010n 0 8000n 0 8010n 1.2 9000n 1.2 
+ 9010n 0 10000n 0 10010n 1.2 11000n 1.2 11010n 0 12000n 0 12010n 1.2 13000n 1.2 13010n 0 
+ 14000n 0 14010n 0 15000n 0 15010n 1.2 16000n 1.2 16010n 0 17000n 0 17010n 1.2 18000n 1.2 
+ 18010n 0 200000n 0)
Vdata_bb data_bb_src 0 pwl(0n 0 2000n 0 2010n 1.2 3000n 1.2 3010n 0 4000n 0 4010n 1.2 
+ 5000n 1.2 5010n 1.2 6000n 1.2 6010n 1.2 7000n 1.2 7010n 0 8000n 0 8010n 1.2 9000n 1.2 
+ 9010n 0 10000n 0 10010n 1.2 11000n 1.2 11010n 0 12000n 0 12010n 1.2 13000n 1.2 13010n 0 
+ 14000n 0 14010n 0 15000n 0 15010n 1.2 16000n 1.2 16010n 1.2 17000n 1.2 17010n 1.2 
+ 18000n 1.2 18010n 0 200000n 0)

.control
tran 10n 175u 0 2n
let time_bb = time
let pad_bias = v(pad_bias_src)
let node_bias = v(node_bias_src)
let m1 = v(m1_src)*1e-3
let pad_bb = v(pad_bb_src)
let node_bb = v(node_bb_src)
let data_bb = v(data_bb_src)
let data_ref = v(data_ref_src)
set normal_vbias_ref = 0.8
set normal_vbias_low = 0.796
set normal_vbias_high = 0.8024
set normal_bb_ref = 0.9
set normal_bb_low = 0.9018
set normal_bb_high = 0.8964
set normal_m1_ref = 150e-6
set normal_m1_low = 149.55e-6
set normal_m1_high = 150.9e-6
.endc
.include $ROOT/bench/blocks/testpad.meas
.end
