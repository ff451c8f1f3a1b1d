MOSWUR burst through the whole receiver
.include spice/moswur.spice
.include bench/match.spice
.include bench/controller.spice
.param pin_dbm=-45 ripple_vpp=0
.param tstart=2u tbit=1u tclk=250n tstop=21u
.csparam tstart={tstart}
.csparam tbit={tbit}
.csparam tclk={tclk}
.csparam vsupply={vdd}

* supply with core switching ripple
* Ripple edges fall on clock rising edges, so the latch always sees the same phase.
vdd vdd_dc 0 {vdd-ripple_vpp/2}
vripple vdd vdd_dc pulse(0 {ripple_vpp} 0 1n 1n 24n 50n)

* bench-side drivers on a quiet supply
vbench vbench 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Xclk clk clk_src vbench 0 sg13g2_buf_2

* burst: preamble 10101010, then 0xA5, MSB first
venv env 0 pwl(0 0 2u 0 2.002u 1 3u 1 3.002u 0 4u 0 4.002u 1 5u 1 5.002u 0
+ 6u 0 6.002u 1 7u 1 7.002u 0 8u 0 8.002u 1 9u 1 9.002u 0
+ 10u 0 10.002u 1 11u 1 11.002u 0 12u 0 12.002u 1 13u 1 13.002u 0
+ 15u 0 15.002u 1 16u 1 16.002u 0 17u 0 17.002u 1 18u 1 18.002u 0)
vcarrier carrier 0 sin(0 1 868meg)
* incident amplitude sqrt(2 x 50 ohm x P), and the source EMF is twice that
brf src 0 v = 2*sqrt(0.1*pwr(10, {pin_dbm}/10))*v(env)*v(carrier)
Rport src port 50
Xmatch port rf_in match

* receiver and test controller
Xrx rf_in clk data sel_bias sel_bb test_pad vdd 0 moswur
Rpad test_pad 0 100k
Cpad test_pad 0 10p
Xctl clk rst_n data tst_clk tst_din sel_bias sel_bb tst_dout controller
Xdout tst_dout_b tst_dout vbench 0 sg13g2_inv_1

* tester: reset, then count ones over 32 clocks of the 0xA5 byte
* The tester clock runs at 800 kHz and sends 1, 100. Its last rise at 9.1 us is first
* seen by the clk edge at 9.25 us, so the controller counts its edges 10.5 us to 18.25 us,
* which hold the latch decisions of 10.25 us to 18 us, the four of each 0xA5 bit.
vrst rst_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
Rrst rst_src rst_n 1k
vtclk tclk_src 0 pwl(0 0 5.35u 0 5.351u {vdd} 5.975u {vdd} 5.976u 0 6.6u 0 6.601u {vdd} 7.225u {vdd} 7.226u 0
+ 7.85u 0 7.851u {vdd} 8.475u {vdd} 8.476u 0 9.1u 0 9.101u {vdd} 9.725u {vdd} 9.726u 0)
Rtclk tclk_src tst_clk 1k
vtdin tdin_src 0 pwl(0 0 4.7u 0 4.701u {vdd} 7.2u {vdd} 7.201u 0)
Rtdin tdin_src tst_din 1k

.control
save v(data) v(tst_dout) v(clk) i(vdd) v(env)
tran 1n 21u
meas tran supply_avg avg i(vdd) from=2u to=18u
let supply_ua = -supply_avg*1e6
linearize v(data) v(tst_dout) v(clk)
wrdata burst_wave.txt v(data) v(tst_dout) v(clk)
echo "tstart $&tstart" > burst_params.txt
echo "tbit $&tbit" >> burst_params.txt
echo "tclk $&tclk" >> burst_params.txt
echo "vdd $&vsupply" >> burst_params.txt
echo "bits 1010101010100101" >> burst_params.txt
print supply_ua
rusage totaltime traniter trancuriters
.endc
.end
