MOSWUR tester port at the tester's own pace: count command and read-out on one free-running tst_clk
.include bench/controller.spice

* The tester runs tst_clk at one period for the whole frame and never sees clk. It sends
* the start bit and opcode 100 on its first four rises, keeps tst_din low, polls tst_dout
* 50 ns before each rise until it reads the ready 1, and takes the next ten samples as
* the count MSB first and the stop bit.
.param tester_period=2u
.param tester_first={1.5u + tester_period/2}
.param t_stop={tester_first + 17*tester_period + 12u}
.csparam tester_period={tester_period}
.csparam tester_first={tester_first}
.csparam t_stop={t_stop}

Vdd vdd 0 {vdd}
Vss vss 0 0

* clk 4 MHz through a 1 k source, rising at 125 ns + k 250 ns
Vclk clk_source 0 PULSE(0 {vdd} 124.5n 1n 1n 124n 250n)
Rclk clk_source clk 1k
Cclk clk 0 10f

Vrst rst_source 0 PWL(0 0 1000n 0 1001n {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 10f

* tester pins through 1 k, tst_din moving a quarter period before a rise
Vtclk tclk_source 0 PULSE(0 {vdd} {tester_first} 1n 1n {tester_period/2 - 1n} {tester_period})
Rtclk tclk_source tst_clk 1k
Ctclk tst_clk 0 10f
Vtdin tdin_source 0 PWL(0 0 {tester_first - tester_period/4} 0 {tester_first - tester_period/4 + 1n} {vdd}
+ {tester_first + 1.75*tester_period} {vdd} {tester_first + 1.75*tester_period + 1n} 0)
Rtdin tdin_source tst_din 1k
Ctdin tst_din 0 10f

* Latch data through the kit buffer: 1 us high and 1 us low, edges 125 ns from a clk
* rise, so any window of 32 clk holds 16 ones wherever the tester's pace puts it.
Vdata data_source 0 PULSE(0 {vdd} 1000n 1n 1n 999n 2000n)
Rdata data_source latch_out 1k
Xbuffer data latch_out vdd vss sg13g2_buf_1

Xctl clk rst_n data tst_clk tst_din sel_bias sel_bb tst_dout controller

* loads as on chip
Xinv_bias sel_bias_b sel_bias vdd vss sg13g2_inv_1
Xinv_bb sel_bb_b sel_bb vdd vss sg13g2_inv_1
Xinv_dout tst_dout_b tst_dout vdd vss sg13g2_inv_1

.control
set num_threads=1
* A broken frame is a figure here (frame_ok = 0), so the reader does not report it as an error.
set tst_dout_as_figure
save v(vdd) v(clk) v(tst_clk) v(tst_din) v(tst_dout)
tran 1n $&t_stop 0 5n

* poll for ready after the command's fourth rise, as the tester does
let half = 0.5*mean(v(vdd))
let ready_rise = -1
let rise = 4
let last = floor((t_stop - tester_first)/tester_period) - 12
while rise le last
  if ready_rise lt 0
    let sample_time = tester_first + rise*tester_period - 50n
    let sample = 0
    meas tran sample find v(tst_dout) at=$&sample_time
    if sample gt half
      let ready_rise = rise
    end
  end
  let rise = rise + 1
end
if ready_rise lt 0
  echo "frame: tst_dout shows no ready within the run"
else
  echo "ready_rise = $&ready_rise"
end

* the eleven read-out rises from the one that saw ready, for the frame reader, which
* refuses a vector of any other length
let tst_dout_rises = vector(1)
if ready_rise ge 0
  let tst_dout_rises = vector(11)
  let index = 0
  while index lt 11
    let tst_dout_rises[index] = tester_first + (ready_rise + index)*tester_period
    let index = index + 1
  end
end
.endc
.include $ROOT/rtl/tst_dout_read.spice

* whether the tester read a whole frame: 1, or 0 with the reader's reason above
.control
echo "frame_ok = $&tst_dout_ok"
.endc
.end
