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

* Tester pins change 100 ns after a clk rise. At 500 kHz it sends 1 1 0 0 (count
* 32). Its last rise (8.225 us) is first seen by the clk rise at 8.375 us, so the
* counted clk rises run from 9.625 us to 17.375 us. It then reads the count at
* 800 kHz with tst_din low, rising from 18.225 us every 1.25 us.
Vtclk tclk_source 0 PWL(0 0 2225n 0 2226n {vdd} 3225n {vdd} 3226n 0 4225n 0 4226n {vdd} 5225n {vdd}
+ 5226n 0 6225n 0 6226n {vdd} 7225n {vdd} 7226n 0 8225n 0 8226n {vdd} 9225n {vdd} 9226n 0
+ 18225n 0 18226n {vdd} 18725n {vdd} 18726n 0 19475n 0 19476n {vdd} 19975n {vdd} 19976n 0
+ 20725n 0 20726n {vdd} 21225n {vdd} 21226n 0 21975n 0 21976n {vdd} 22475n {vdd} 22476n 0
+ 23225n 0 23226n {vdd} 23725n {vdd} 23726n 0 24475n 0 24476n {vdd} 24975n {vdd} 24976n 0
+ 25725n 0 25726n {vdd} 26225n {vdd} 26226n 0 26975n 0 26976n {vdd} 27475n {vdd} 27476n 0
+ 28225n 0 28226n {vdd} 28725n {vdd} 28726n 0 29475n 0 29476n {vdd} 29975n {vdd} 29976n 0
+ 30725n 0 30726n {vdd} 31225n {vdd} 31226n 0)
Rtclk tclk_source tst_clk 1k
Ctclk tst_clk 0 10f
Vtdin tdin_source 0 PWL(0 0 1225n 0 1226n {vdd} 5225n {vdd} 5226n 0)
Rtdin tdin_source tst_din 1k
Ctdin tst_din 0 10f

* Latch data through the kit buffer: preamble 10101010, then 0xA5 with one bit
* per 4 clk from 9.5 us, so the window holds exactly the byte (16 ones).
* A window one clk early or late counts 15.
Vdata data_source 0 PWL(0 0 1500n 0 1501n {vdd} 2500n {vdd} 2501n 0 3500n 0 3501n {vdd} 4500n {vdd}
+ 4501n 0 5500n 0 5501n {vdd} 6500n {vdd} 6501n 0 7500n 0 7501n {vdd} 8500n {vdd} 8501n 0
+ 9500n 0 9501n {vdd} 10500n {vdd} 10501n 0 11500n 0 11501n {vdd} 12500n {vdd} 12501n 0
+ 14500n 0 14501n {vdd} 15500n {vdd} 15501n 0 16500n 0 16501n {vdd} 17500n {vdd} 17501n 0)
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
tran 1n 32.5u 0 5n

* reference: data at the documented counted clk rises (fifth to 36th after the
* first one that sees the last command rise)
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

meas tran ready_time when v(tst_dout)=$&half rise=1
let ready_clocks = (ready_time - first_seen_edge)/250n
echo "ready_clocks = $&ready_clocks"

* read-out rises, the fifth to fifteenth of tst_clk
let tst_dout_rises = vector(11)
let rise_index = 0
while rise_index lt 11
  let rise_number = rise_index + 5
  let rise_time = -1
  meas tran rise_time when v(tst_clk)=$&half rise=$&rise_number
  let tst_dout_rises[rise_index] = rise_time
  let rise_index = rise_index + 1
end
.endc
.include $ROOT/rtl/tst_dout_read.spice
.end
