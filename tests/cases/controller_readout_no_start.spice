tst_dout reader: tst_dout never rises
* expect: Error: tst_dout shows no start bit
* absent: count_ones
Vdd vdd 0 1.2
Vdout tst_dout 0 PWL(0 0)
Rdout tst_dout 0 100k
.control
set num_threads=1
tran 1n 8u 0 5n
.endc
.include $ROOT/rtl/tst_dout_read.spice
.end
