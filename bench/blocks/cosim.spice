MOSWUR test controller in Verilator through d_cosim, count 32 over the 0xA5 byte
.param vdd=1.2

Vdd vdd 0 {vdd}
Vss vss 0 0

* clk 4 MHz, rising at 125 ns + k 250 ns
Vclk clk_source 0 PULSE(0 {vdd} 124.5n 1n 1n 124n 250n)
Rclk clk_source clk 1k
Cclk clk 0 10f

Vrst rst_source 0 PWL(0 0 1000n 0 1001n {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 10f

* Tester at 500 kHz sends 1 1 0 0 (count 32). Its last rise (8.06 us) is first
* seen by the clk edge at 8.125 us, so the counted edges run from 9.375 us to 17.125 us.
Vtclk tclk_source 0 PWL(0 0 2060n 0 2061n {vdd} 3060n {vdd} 3061n 0 4060n 0 4061n {vdd} 5060n {vdd} 5061n 0
+ 6060n 0 6061n {vdd} 7060n {vdd} 7061n 0 8060n 0 8061n {vdd} 9060n {vdd} 9061n 0)
Rtclk tclk_source tst_clk 1k
Ctclk tst_clk 0 10f
Vtdin tdin_source 0 PWL(0 0 1560n 0 1561n {vdd} 5560n {vdd} 5561n 0)
Rtdin tdin_source tst_din 1k
Ctdin tst_din 0 10f

* Latch data through the kit buffer: preamble 10101010, then 0xA5 with one bit
* per 4 clk from 9.25 us, so the window holds exactly the byte (16 ones).
* A window one clk early or late counts 15.
Vdata data_source 0 PWL(0 0 1250n 0 1251n {vdd} 2250n {vdd} 2251n 0 3250n 0 3251n {vdd} 4250n {vdd} 4251n 0
+ 5250n 0 5251n {vdd} 6250n {vdd} 6251n 0 7250n 0 7251n {vdd} 8250n {vdd} 8251n 0 9250n 0 9251n {vdd}
+ 10250n {vdd} 10251n 0 11250n 0 11251n {vdd} 12250n {vdd} 12251n 0 14250n 0 14251n {vdd} 15250n {vdd} 15251n 0
+ 16250n 0 16251n {vdd} 17250n {vdd} 17251n 0)
Rdata data_source latch_out 1k
Xbuffer data latch_out vdd vss sg13g2_buf_1

* Controller
Ain [clk rst_n data tst_clk tst_din] [clk_d rst_n_d data_d tst_clk_d tst_din_d] to_logic
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
Acontroller [clk_d rst_n_d data_d tst_clk_d tst_din_d] [sel_bias_d sel_bb_d tst_dout_d] controller
.model controller d_cosim simulation="$ROOT/build/cosim/test_controller_cosim.so"
Aout [sel_bias_d sel_bb_d tst_dout_d] [sel_bias sel_bb tst_dout] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* Loads as on chip
Xinv_bias sel_bias_b sel_bias vdd vss sg13g2_inv_1
Xinv_bb sel_bb_b sel_bb vdd vss sg13g2_inv_1
Xinv_dout tst_dout_b tst_dout vdd vss sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(clk) v(tst_clk) v(data) v(tst_dout)
tran 1n 21u 0 5n

* reference: data at the documented counted edges (fifth to 36th clk edge
* after the first one that sees the last tester rise)
let half = 0.5*mean(v(vdd))
meas tran tester_last_rise when v(tst_clk)=$&half rise=4
meas tran first_seen_edge when v(clk)=$&half rise=1 from=$&tester_last_rise
let window_ones = 0
let edge = 5
repeat 32
  let edge_time = first_seen_edge + edge*250n
  meas tran data_at_edge find v(data) at=$&edge_time
  let window_ones = window_ones + (data_at_edge gt half)
  let edge = edge + 1
end
echo "window_ones = $&window_ones"

meas tran readout_start when v(tst_dout)=$&half rise=1
let readout_clocks = (readout_start - first_seen_edge)/250n
echo "readout_clocks = $&readout_clocks"
.endc
.include $ROOT/rtl/tst_dout_read.spice
.end
