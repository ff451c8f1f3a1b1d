MOSWUR burst through the whole receiver
.include spice/moswur.spice
.include bench/match.spice
.include bench/controller.spice
.param pin_dbm=-45 ripple_vpp=0
.param tstart=2u tbit=1u tclk=250n
* The clk runs free against the transmitter, so the sample nearest mid-bit can come up to
* half a clk period early. clk_lead moves every clk rise that far ahead of mid-bit.
.param clk_lead=0
.param readout_first=19.6u readout_period=1.25u
.csparam tstart={tstart}
.csparam tbit={tbit}
.csparam tclk={tclk}
.csparam clk_lead={clk_lead}
.csparam vsupply={vdd}
.csparam ripple={ripple_vpp}
.csparam readout_first={readout_first}
.csparam readout_period={readout_period}

* Gear damps the carrier at this step count and lost 15% of the detector step against
* reltol=1e-4. Trapezoidal at 1e-3 came within 2% in a third of the steps. Its damped
* form (xmu below 0.5) halved the step, so it is not used. Without rshunt it stalled
* at a clock edge.
.option method=trap reltol=1e-3 rshunt=1e12

* supply with core switching ripple
* The control section moves the ripple phase; the average supply is vdd.
vdd vdd_dc 0 {vdd-ripple_vpp/2}
vripple vdd vdd_dc pulse(0 {ripple_vpp} 0 1n 1n 24n 50n)

* bench-side drivers on a quiet supply
vbench vbench 0 {vdd}
* 4 MHz clock with 1 ns edges drawn in ten segments: every segment end is a breakpoint, so
* no time step spans the switching of the clock buffer and the latch (design notes, latch
* offset bench and burst clock fall).
vclk clk_gen 0 pwl(0n 0 0.1n {0.1*vdd} 0.2n {0.2*vdd} 0.3n {0.3*vdd} 0.4n {0.4*vdd} 0.5n {0.5*vdd} 0.6n {0.6*vdd} 0.7n {0.7*vdd} 0.8n {0.8*vdd} 0.9n {0.9*vdd} 1.0n {1.0*vdd}
+ 125n {vdd} 125.1n {0.9*vdd} 125.2n {0.8*vdd} 125.3n {0.7*vdd} 125.4n {0.6*vdd} 125.5n {0.5*vdd} 125.6n {0.4*vdd} 125.7n {0.3*vdd} 125.8n {0.2*vdd} 125.9n {0.1*vdd} 126.0n {0.0*vdd}
+ 250n 0) r=0 td={clk_lead > 0 ? tclk - clk_lead - 0.5n : 0}
Rclk clk_gen clk_src 50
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

* tester: reset, count ones over the 32 clocks of 0xA5, then read the count
* Pins change 100 ns after a clk rise, and tst_din on the falls of tst_clk. The command
* 1, 100 ends with a rise at 9.1 us, first seen by the clk edge at 9.25 us, so the
* controller counts its edges 10.5 us to 18.25 us, which hold the latch decisions of
* 10.25 us to 18 us, the four of each 0xA5 bit. The read-out runs at 800 kHz from 19.6 us.
vrst rst_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
Rrst rst_src rst_n 1k
vtclk tclk_src 0 pwl(0 0 5.350u 0 5.351u {vdd} 5.975u {vdd} 5.976u 0
+ 6.600u 0 6.601u {vdd} 7.225u {vdd} 7.226u 0 7.850u 0 7.851u {vdd} 8.475u {vdd} 8.476u 0
+ 9.100u 0 9.101u {vdd} 9.725u {vdd} 9.726u 0 19.600u 0 19.601u {vdd} 20.225u {vdd} 20.226u 0
+ 20.850u 0 20.851u {vdd} 21.475u {vdd} 21.476u 0 22.100u 0 22.101u {vdd} 22.725u {vdd} 22.726u 0
+ 23.350u 0 23.351u {vdd} 23.975u {vdd} 23.976u 0 24.600u 0 24.601u {vdd} 25.225u {vdd} 25.226u 0
+ 25.850u 0 25.851u {vdd} 26.475u {vdd} 26.476u 0 27.100u 0 27.101u {vdd} 27.725u {vdd} 27.726u 0
+ 28.350u 0 28.351u {vdd} 28.975u {vdd} 28.976u 0 29.600u 0 29.601u {vdd} 30.225u {vdd} 30.226u 0
+ 30.850u 0 30.851u {vdd} 31.475u {vdd} 31.476u 0 32.100u 0 32.101u {vdd} 32.725u {vdd} 32.726u 0)
Rtclk tclk_src tst_clk 1k
vtdin tdin_src 0 pwl(0 0 4.725u 0 4.726u {vdd} 7.225u {vdd} 7.226u 0)
Rtdin tdin_src tst_din 1k

.control
save v(data) v(tst_dout) v(clk) i(vdd) v(xrx.lat_p) v(xrx.lat_n)

* ripple phase search
* The latch samples one ripple phase, so the residue acts as an offset of either sign.
* Short carrier-free runs at eight phases find the phases of the largest positive and
* negative residue at the latch input, and the burst runs at both.
setplot const
let phase_plus = 0
let phase_minus = 0
let phases = vector(8)*6.25n
let residue = vector(8)
if ripple > 0
  let index = 0
  repeat 8
    let phase = const.phases[const.index]
    alter @vripple[pulse] = [ 0 $&ripple $&phase 1n 1n 24n 50n ]
    tran 1n 1.8u
    let latch_diff = v(xrx.lat_p) - v(xrx.lat_n)
    let edge1 = 1u - const.clk_lead
    let edge2 = edge1 + 250n
    let edge3 = edge2 + 250n
    let edge4 = edge3 + 250n
    meas tran r1 find latch_diff at=$&edge1
    meas tran r2 find latch_diff at=$&edge2
    meas tran r3 find latch_diff at=$&edge3
    meas tran r4 find latch_diff at=$&edge4
    let const.residue[const.index] = (r1 + r2 + r3 + r4)/4
    let const.index = const.index + 1
  end
  setplot const
  let residue = residue - mean(residue)
  let top = residue[0]
  let bottom = residue[0]
  let index = 0
  repeat 8
    if residue[index] > top
      let top = residue[index]
      let phase_plus = phases[index]
    end
    if residue[index] < bottom
      let bottom = residue[index]
      let phase_minus = phases[index]
    end
    let index = index + 1
  end
  let residue_plus_mv = 1000*top
  let residue_minus_mv = 1000*bottom
  let phase_plus_ns = 1e9*phase_plus
  let phase_minus_ns = 1e9*phase_minus
  print residue_plus_mv residue_minus_mv phase_plus_ns phase_minus_ns
  alter @vripple[pulse] = [ 0 $&ripple $&phase_plus 1n 1n 24n 50n ]
end

* burst and read-out
* Only the mid-bit burst without ripple is counted, so the others stop after the burst. The
* read-out's clk and ripple edges cost about a tenth of a burst without ripple and a fifth with it.
setplot const
let readout = 1
if ripple > 0
  let readout = 0
end
if clk_lead > 0
  let readout = 0
end
let tstop = 18.5u
if readout > 0
  let tstop = 33.4u
end

* The step is capped at 10 ns, not at the 1 ns print step, so the read-out without a carrier
* takes longer steps. The carrier holds the burst's steps far below either cap.
tran 1n $&tstop 0 10n
meas tran supply_avg avg i(vdd) from=2u to=18u
let supply_ua = -supply_avg*1e6
print supply_ua
rusage time totaltime tranpoints accept rejected traniter
linearize v(data) v(tst_dout) v(clk) v(xrx.lat_p) v(xrx.lat_n)
let latch_diff = v(xrx.lat_p) - v(xrx.lat_n)
wrdata burst_wave.txt v(data) v(tst_dout) v(clk) latch_diff

* burst again at the other ripple phase
if ripple > 0
  alter @vripple[pulse] = [ 0 $&ripple $&phase_minus 1n 1n 24n 50n ]
  tran 1n 18.5u
  linearize v(data) v(tst_dout) v(clk) v(xrx.lat_p) v(xrx.lat_n)
  let latch_diff = v(xrx.lat_p) - v(xrx.lat_n)
  wrdata burst_wave_phase.txt v(data) v(tst_dout) v(clk) latch_diff
end

echo "tstart $&tstart" > burst_params.txt
echo "tbit $&tbit" >> burst_params.txt
echo "tclk $&tclk" >> burst_params.txt
echo "clk_lead $&clk_lead" >> burst_params.txt
echo "readout $&const.readout" >> burst_params.txt
echo "vdd $&vsupply" >> burst_params.txt
echo "ripple $&ripple" >> burst_params.txt
echo "readout_first $&readout_first" >> burst_params.txt
echo "readout_period $&readout_period" >> burst_params.txt
echo "bits 1010101010100101" >> burst_params.txt
.endc
.end
