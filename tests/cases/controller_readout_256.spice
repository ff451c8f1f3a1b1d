tst_dout reader: count 256, the ninth bit alone
* expect: count_ones = 256
Vdd vdd 0 1.2
Vdout tst_dout 0 PWL(0 0 3000n 0 3001n 1.2 3500n 1.2 3501n 0)
Rdout tst_dout 0 100k
.control
set num_threads=1
tran 1n 8u 0 5n
.endc
.include $ROOT/rtl/tst_dout_read.spice
.end
