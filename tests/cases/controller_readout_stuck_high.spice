tst_dout reader: tst_dout stays high from ready on
* expect: Error: tst_dout stays high after the stop bit
* absent: count_ones
Vdd vdd 0 1.2
Vdout tst_dout 0 PWL(0 0 2000n 0 2001n 1.2)
Rdout tst_dout 0 100k
.control
set num_threads=1
tran 1n 18u 0 5n
compose tst_dout_rises values 3000n 4250n 5500n 6750n 8000n 9250n 10500n 11750n 13000n 14250n 15500n
.endc
.include $ROOT/rtl/tst_dout_read.spice
.end
