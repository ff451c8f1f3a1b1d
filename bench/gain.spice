MOSWUR gain from the matched port to the detector gate at 868 MHz
.include spice/moswur.spice
.include bench/match.spice

vdd vdd 0 {vdd}
* incident wave of 1 V behind the 50 ohm port
vrf src 0 dc 0 ac 2
Rport src port 50
Xmatch port rf_in match
Xrf rf_in det_p det_n vbias_f vdd 0 rfcore
Xbb det_p det_n bb_p bb_n lat_p lat_n vdd 0 bbamp

* M1 and M2 copied at the core's own terminal voltages, for their saturation voltages. The
* extracted core has no device names to ask, and these copies see what its devices see.
Em2_d m2_d 0 xrf.lna_out 0 1
Em2_g m2_g 0 xrf.vcas_f 0 1
Em2_s m2_s 0 xrf.xlna.mid 0 1
XM2copy m2_d m2_g m2_s 0 sg13_lv_nmos w=10u l=0.26u ng=5 as=2.2p ad=2.7p ps=10.2u pd=12.4u
Em1_d m1_d 0 xrf.xlna.mid 0 1
Em1_g m1_g 0 xrf.xlna.gate 0 1
Em1_s m1_s 0 xrf.xlna.src 0 1
XM1copy m1_d m1_g m1_s 0 sg13_lv_nmos w=10u l=0.13u ng=5 as=2.7p ad=2.2p ps=12.4u pd=10.2u

.control
op
let gate_v = v(xrf.xlna.gate)
let gate_offset_mv = (v(xrf.xlna.gate) - v(vbias_f))*1000
* M1's current as the drop on its degeneration, which an extracted core also has
let rs_drop_mv = v(xrf.xlna.src)*1000
print gate_v gate_offset_mv rs_drop_mv
let m2_vds = v(xrf.lna_out) - v(xrf.xlna.mid)
let m2_vdsat = @n.xm2copy.nsg13_lv_nmos[vdss]
let m1_vds = v(xrf.xlna.mid) - v(xrf.xlna.src)
let m1_vdsat = @n.xm1copy.nsg13_lv_nmos[vdss]
ac lin 1 868meg 868meg
let gain_db = db(v(xrf.xdet.gate_s))
let lna_out_db = db(v(xrf.lna_out))
let zin = v(port)/((v(src)-v(port))/50)
let s11_db = db((zin-50)/(zin+50))
print gain_db lna_out_db s11_db

* headroom left at the -45 dBm peak, 1.78 mV of incident wave
let swing = 1.778m * mag(v(xrf.lna_out))
let m2_headroom_mv = (op1.m2_vds - op1.m2_vdsat - swing) * 1000
let swing_mid = 1.778m * mag(v(xrf.xlna.mid))
let m1_headroom_mv = (op1.m1_vds - op1.m1_vdsat - swing_mid) * 1000
let swing_mv = swing * 1000
let m2_vds_mv = op1.m2_vds * 1000
let m2_vdsat_mv = op1.m2_vdsat * 1000
print swing_mv m2_vds_mv m2_vdsat_mv m2_headroom_mv m1_headroom_mv
.endc
.end
