* MOSWUR latch input offset through the latch-input coupling
.param vdd=1.2
.param cm={0.6*vdd}

* search range (differential, centred on 0) and its halvings, known offsets for the tests
.param span=160m
.param halvings=10
.param known_p=0
.param known_n=0
.csparam span={span}
.csparam halvings={halvings}
.csparam vsupply={vdd}

* supplies, the latch on its own source
Vlatch vdd_latch 0 {vdd}
Vamp vdd_amp 0 {vdd}
Vaux vdd_aux 0 {vdd}

* one 4 MHz clock rise from a kit buffer, the 1 ns edge drawn in ten segments
* Every segment end is a breakpoint, so no time step spans the switching of the clock chain.
Vclk clk_src 0 PWL(0n 0 10n 0
+ 10.1n {0.1*vdd} 10.2n {0.2*vdd} 10.3n {0.3*vdd} 10.4n {0.4*vdd} 10.5n {0.5*vdd} 10.6n {0.6*vdd} 10.7n {0.7*vdd} 10.8n {0.8*vdd} 10.9n {0.9*vdd} 11n {1.0*vdd}
+ 135n {vdd}) r=0
Xclk clk clk_src vdd_aux 0 sg13g2_buf_2
Cclk clk 0 10f

* stage-2 loads of bbamp, held quiet
XRamp_p vdd_amp bb_p 0 rppd w=1u l=101u b=0     $ 26 k, as XRL2p
XRamp_n vdd_amp bb_n 0 rppd w=1u l=101u b=0

* differential drive, split evenly between the sides; the search sets both halves
Vdrive_p drive_p drive_cm 0
Vdrive_n drive_cm drive_n 0
Vcm drive_cm 0 {cm}

* latch-input coupling of bbamp, same devices and sizes
XClat_p bb_p lat_p cap_cmim w=36.5u l=36.5u     $ 2 pF, as XClat_p
XClat_n bb_n lat_n cap_cmim w=36.5u l=36.5u
XRlat_p lat_p drive_p 0 rhigh w=0.5u l=820u b=0     $ 2.65 M, as XRlat_p
XRlat_n lat_n drive_n 0 rhigh w=0.5u l=820u b=0
Cw_lat_p lat_p 0 5f
Cw_lat_n lat_n 0 5f

* known offsets at the latch pins, each lowering its own side, so they read as +known_p and -known_n
Vkp lat_p gate_p {known_p}
Vkn lat_n gate_n {known_n}

Xdut gate_p gate_n clk data vdd_latch 0 latch

* controller input and its wire
Xload data_buf data vdd_aux 0 sg13g2_buf_1
Cdata data 0 5f

* Bisection on a DC drive. Each trial starts from its own operating point, so the coupling
* holds the drive exactly and no earlier decision's kickback is left on it. The latch then
* decides once on the clock rise at 10 ns. Positive means lat_p must exceed lat_n for a 1.
.control
save v(data)
setplot const
let low = -span/2
let high = span/2
let trials = 0

* the ends of the range must decide 0 and 1
let drive = low
let ends_ok = 1
let index = 0
repeat 2
  let half = const.drive/2
  alter vdrive_p dc = $&half
  alter vdrive_n dc = $&half
  tran 1n 125n
  meas tran decided find v(data) at=120n
  let const.trials = const.trials + 1
  if const.index = 0
    if decided > const.vsupply/2
      let const.ends_ok = 0
    end
  else
    if decided < const.vsupply/2
      let const.ends_ok = 0
    end
  end
  let const.drive = const.high
  let const.index = const.index + 1
end
setplot const

if ends_ok = 0
  echo "latch_offset: no flip inside the search range of $&span V"
else
  repeat $&halvings
    let drive = (const.low + const.high)/2
    let half = const.drive/2
    alter vdrive_p dc = $&half
    alter vdrive_n dc = $&half
    tran 1n 125n
    meas tran decided find v(data) at=120n
    let const.trials = const.trials + 1
    if decided > const.vsupply/2
      let const.high = const.drive
    else
      let const.low = const.drive
    end
  end
  setplot const
  let offset_mv = 500*(low + high)
  let resolution_mv = 1000*(high - low)
  print offset_mv resolution_mv trials
end
.endc
