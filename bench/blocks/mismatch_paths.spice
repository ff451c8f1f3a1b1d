MOSWUR supply rejection paths: one sigma of mismatch in one device of each kind
.include spice/moswur.spice
.include bench/match.spice
.include bench/supply_ac.spice

* Each path gets one sigma in one device, and its contribution is the change of the 1 MHz
* latch-input difference, in dB of vdd, times the root of the number of like devices.
* Threshold sigma is the kit's 3.9 mV um over the root of W L. Resistor sigma is taken
* as 2.05 % um over the root of W L, from 30 mismatch samples of two 0.5 by 26 um rppd
* (0.80% between them, so 0.57% each), and is applied as a change of m.
.control
set num_threads=1
ac lin 1 1meg 1meg
let vd0 = v(xrx.lat_p) - v(xrx.lat_n)
let rejection_nominal_db = -db(vd0)
echo "rejection_nominal_db = $&rejection_nominal_db"
let total = 0

* transistor thresholds
set names = ( detector_pair_db stage1_pair_db stage2_pair_db )
set devices = ( xrf.xdet.xms1 xbb.xm1p1 xbb.xm2p1 )
set counts = ( 4 4 4 )
foreach k 1 2 3
  set name = $names[$k]
  set device = n.xrx.$devices[$k].nsg13_lv_nmos
  let wl = @{$device}[w] * @{$device}[l] * 1e12
  let sigma = 3.9m / sqrt(wl)
  alter $device delvto=$&sigma
  ac lin 1 1meg 1meg
  let power = $counts[$k] * mag(v(xrx.lat_p) - v(xrx.lat_n) - ac1.vd0)^2
  let contribution = 10 * log10(power)
  let ac1.total = ac1.total + power
  echo "$name = $&contribution"
  alter $device delvto=0
end

* resistors: detector loads, detector gate bias, stage-1 loads
set names = ( detector_load_db gate_bias_db stage1_load_db )
set devices = ( xrf.xdet.xrdp1 xrf.xdet.xrbs xbb.xrl1p1 )
set counts = ( 4 2 4 )
foreach k 1 2 3
  set name = $names[$k]
  set device = n.xrx.$devices[$k].nr1
  let wl = @{$device}[w] * @{$device}[l] * 1e12
  let scale = 1 + 0.0205 / sqrt(wl)
  alter $device m=$&scale
  ac lin 1 1meg 1meg
  let power = $counts[$k] * mag(v(xrx.lat_p) - v(xrx.lat_n) - ac1.vd0)^2
  let contribution = 10 * log10(power)
  let ac1.total = ac1.total + power
  echo "$name = $&contribution"
  alter $device m=1
end

* root sum of squares, and the rejection one sigma of it would leave alone
setplot ac1
let sigma_total_db = 10 * log10(total)
let rejection_one_sigma_db = -sigma_total_db
echo "sigma_total_db = $&sigma_total_db"
echo "rejection_one_sigma_db = $&rejection_one_sigma_db"
.endc
.end
