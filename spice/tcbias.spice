* tcbias: temperature-tracking gate bias for the LNA
.subckt tcbias vbias_f vcas_f vdd vss

* two-material divider from vdd to the replica of M1
* The units are drawn in one row as Rcas1 Rtop1 Rbot Rtop2 Rcas2, so both materials
* and every leg share one centroid. Each unit has its own end contacts, listed here too.
XRcas1 vdd ncas1 vss rhigh w=1u l=1.4u b=0
XRcas2 ncas1 ncas vss rhigh w=1u l=1.4u b=0
* cascode tap 4.5 kohm below vdd, about 130 mV at tt, so M2 keeps its saturation margin
* with the -45 dBm swing at ff_hot. M1 has the headroom to give.
XRtop1 ncas ntop vss rhigh w=0.5u l=1.42u b=0
XRtop2 ntop ndiv vss rhigh w=0.5u l=1.42u b=0
* 14.3 kohm of rhigh in all at -2300 ppm/K, so the divider current rises about 37% from -40 to 125 C
XRbot ndiv nmr vss rppd w=1u l=1u b=0
* 0.33 kohm, a boost of about 9 mV above the replica at 29 uA
XMR nmr nmr nrs vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.54p ad=0.54p ps=4.54u pd=4.54u
* one finger of M1, so M1 carries five times the divider current
XRs1 nrs nrs1 vss rppd w=2u l=10u b=0
XRs2 nrs1 nrs2 vss rppd w=2u l=10u b=0
XRs3 nrs2 nrs3 vss rppd w=2u l=10u b=0
XRs4 nrs3 nrs4 vss rppd w=2u l=10u b=0
XRs5 nrs4 vss vss rppd w=2u l=10u b=0
* five of M1's degeneration units in series

* filtered taps
XRf1 ndiv nrf1 vss rhigh w=0.5u l=100u b=0
XRf2 nrf1 nrf2 vss rhigh w=0.5u l=100u b=0
XRf3 nrf2 vbias_f vss rhigh w=0.5u l=100u b=0
XCf vbias_f vss cap_cmim w=60u l=60u
* 970 kohm and 5.4 pF, a corner near 30 kHz
XRfc1 ncas nrfc1 vss rhigh w=0.5u l=100u b=0
XRfc2 nrfc1 nrfc2 vss rhigh w=0.5u l=100u b=0
XRfc3 nrfc2 nrfc3 vss rhigh w=0.5u l=100u b=0
XRfc4 nrfc3 vcas_f vss rhigh w=0.5u l=100u b=0
XCfc vcas_f vss cap_cmim w=50u l=50u
* 1.3 Mohm and 3.75 pF, a corner near 33 kHz, because ripple on vcas_f moves M1's drain and so lna_out against vdd

.ends tcbias
