tst_dout reader as a figure: the stop bit of 0 gives frame_ok 0 and a reason, no error
* expect: frame: tst_dout stop bit is 0
* expect: frame_ok = 0
* absent: count_ones
Vdd vdd 0 1.2
Vdout tst_dout 0 PWL(0n 0 2000n 0 2001n 1.2 3650n 1.2 3651n 0 8650n 0 8651n 1.2 9900n 1.2 9901n 0)
Rdout tst_dout 0 100k
.control
set num_threads=1
set tst_dout_as_figure
tran 1n 18u 0 5n
compose tst_dout_rises values 3000n 4250n 5500n 6750n 8000n 9250n 10500n 11750n 13000n 14250n 15500n
.endc
.include $ROOT/rtl/tst_dout_read.spice
.control
echo "frame_ok = $&tst_dout_ok"
.endc
.end
