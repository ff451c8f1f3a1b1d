* tst_dout count reader: start bit, then 9 bits MSB first at one bit per 250 ns clk
.control
let tst_dout_clk = 250n
let tst_dout_half = 0.5*mean(v(vdd))

* start bit
let tst_dout_start = -1
meas tran tst_dout_start when v(tst_dout)=$&tst_dout_half rise=1
let tst_dout_ok = 1
if tst_dout_start lt 0
  echo "Error: tst_dout shows no start bit"
  let tst_dout_ok = 0
end

* A failed measure keeps the old value, so each sample is preset to -1.
let tst_dout_bit = -1
if tst_dout_ok
  let tst_dout_at = tst_dout_start + 0.5*tst_dout_clk
  meas tran tst_dout_bit find v(tst_dout) at=$&tst_dout_at
  if tst_dout_bit lt tst_dout_half
    echo "Error: tst_dout start bit is shorter than a clk period"
    let tst_dout_ok = 0
  end
end

* count, MSB first
let tst_dout_count = 0
let tst_dout_index = 0
repeat 9
  if tst_dout_ok
    let tst_dout_bit = -1
    let tst_dout_at = tst_dout_start + (tst_dout_index + 1.5)*tst_dout_clk
    meas tran tst_dout_bit find v(tst_dout) at=$&tst_dout_at
    if tst_dout_bit lt 0
      echo "Error: the run ends inside the tst_dout frame"
      let tst_dout_ok = 0
    end
    let tst_dout_count = 2*tst_dout_count + (tst_dout_bit gt tst_dout_half)
    let tst_dout_index = tst_dout_index + 1
  end
end

* tst_dout back to 0 after the last bit
if tst_dout_ok
  let tst_dout_bit = -1
  let tst_dout_at = tst_dout_start + 10.5*tst_dout_clk
  meas tran tst_dout_bit find v(tst_dout) at=$&tst_dout_at
  if tst_dout_bit lt 0
    echo "Error: the run ends inside the tst_dout frame"
    let tst_dout_ok = 0
  end
  if tst_dout_bit gt tst_dout_half
    echo "Error: tst_dout stays high after the count"
    let tst_dout_ok = 0
  end
end

if tst_dout_ok
  echo "count_ones = $&tst_dout_count"
end
.endc
