* tst_dout read-out frame, sampled 50 ns before each tester rise in tst_dout_rises
* A broken frame leaves tst_dout_ok at 0 and count_ones unprinted, and its first reason
* is printed after "Error:", or after "frame:" where the deck sets tst_dout_as_figure
* because it prints tst_dout_ok as a figure.
.control
let tst_dout_half = 0.5*mean(v(vdd))
let tst_dout_lead = 50n
let tst_dout_window = 100n
let tst_dout_end = time[length(time)-1]
let tst_dout_ok = 1

* eleven rises: ready, bits 8 to 0, stop bit, then idle one tester period later
if length(tst_dout_rises) ne 11
  set tst_dout_why = "tst_dout_rises must hold the 11 read-out rises"
  let tst_dout_ok = 0
end

let tst_dout_at = vector(12)
if tst_dout_ok
  let tst_dout_index = 0
  while tst_dout_index lt 11
    let tst_dout_at[tst_dout_index] = tst_dout_rises[tst_dout_index]
    let tst_dout_index = tst_dout_index + 1
  end
  let tst_dout_at[11] = 2*tst_dout_rises[10] - tst_dout_rises[9]
  if tst_dout_at[11] gt tst_dout_end
    set tst_dout_why = "the run ends inside the tst_dout frame"
    let tst_dout_ok = 0
  end
end

* A failed measure keeps its old value, so each one is preset.
let tst_dout_bits = vector(12)
let tst_dout_index = 0
while tst_dout_index lt 12
  if tst_dout_ok
    let tst_dout_rise = tst_dout_at[tst_dout_index]
    let tst_dout_sample = tst_dout_rise - tst_dout_lead
    let tst_dout_open = tst_dout_rise - tst_dout_window
    let tst_dout_level = -1
    let tst_dout_high = -1
    let tst_dout_low = -1
    meas tran tst_dout_level find v(tst_dout) at=$&tst_dout_sample
    meas tran tst_dout_high max v(tst_dout) from=$&tst_dout_open to=$&tst_dout_rise
    meas tran tst_dout_low min v(tst_dout) from=$&tst_dout_open to=$&tst_dout_rise
    if tst_dout_level lt 0
      if tst_dout_ok
        set tst_dout_why = "the run ends inside the tst_dout frame"
      end
      let tst_dout_ok = 0
    end
    if tst_dout_high gt tst_dout_half
      if tst_dout_low lt tst_dout_half
        if tst_dout_ok
          set tst_dout_why = "tst_dout changes within 100 ns before a tst_clk rise"
        end
        let tst_dout_ok = 0
      end
    end
    let tst_dout_bits[tst_dout_index] = tst_dout_level gt tst_dout_half
  end
  let tst_dout_index = tst_dout_index + 1
end

* frame checks
if tst_dout_ok
  if tst_dout_bits[0] eq 0
    set tst_dout_why = "tst_dout shows no ready before the first read-out rise"
    let tst_dout_ok = 0
  end
end
if tst_dout_ok
  if tst_dout_bits[10] eq 0
    set tst_dout_why = "tst_dout stop bit is 0"
    let tst_dout_ok = 0
  end
end
if tst_dout_ok
  if tst_dout_bits[11] eq 1
    set tst_dout_why = "tst_dout stays high after the stop bit"
    let tst_dout_ok = 0
  end
end

* count, MSB first
let tst_dout_count = 0
let tst_dout_index = 1
while tst_dout_index lt 10
  let tst_dout_count = 2*tst_dout_count + tst_dout_bits[tst_dout_index]
  let tst_dout_index = tst_dout_index + 1
end
if tst_dout_ok
  if tst_dout_count gt 256
    set tst_dout_why = "tst_dout count is above 256"
    let tst_dout_ok = 0
  end
end

if tst_dout_ok
  echo "count_ones = $&tst_dout_count"
else
  if $?tst_dout_as_figure
    echo "frame: $tst_dout_why"
  else
    echo "Error: $tst_dout_why"
  end
end
.endc
