tst_dout reader: tst_dout stays high after the last bit
* expect: Error: tst_dout stays high after the count
* absent: count_ones
Vdd vdd 0 1.2
Vdout tst_dout 0 PWL(0 0 3000n 0 3001n 1.2 3250n 1.2 3251n 0 3500n 0 3501n 1.2 3750n 1.2 3751n 0 4000n 0 4001n 1.2 4500n 1.2 4501n 0 4750n 0 4751n 1.2 5000n 1.2 5001n 0 5250n 0 5251n 1.2 6500n 1.2 6501n 0)
Rdout tst_dout 0 100k
.control
set num_threads=1
tran 1n 8u 0 5n
.endc
.include $ROOT/rtl/tst_dout_read.spice
.end
