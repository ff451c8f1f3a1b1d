* detector: pseudo-differential square-law envelope detector on a shared tail
.subckt detector lna_out det_p det_n vdd vss

* coupling and gate bias
XCcs lna_out gate_s cap_cmim w=14u l=14u
XCcr vdd gate_r cap_cmim w=14u l=14u
* 300 fF each and equal, so supply ripple reaches both gates alike
XRbs vdet_f gate_s vss rppd w=0.5u l=44u b=0
XRbr vdet_f gate_r vss rppd w=0.5u l=44u b=0
* 23 kohm with Cc puts the high-pass near 20 MHz

* signal and replica pair, two fingers each for the common-centroid quad
XMS1 det_n gate_s tail vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.1p ad=1.1p ps=8.6u pd=8.6u
XMS2 det_n gate_s tail vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.1p ad=1.1p ps=8.6u pd=8.6u
XMR1 det_p gate_r tail vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.1p ad=1.1p ps=8.6u pd=8.6u
XMR2 det_p gate_r tail vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.1p ad=1.1p ps=8.6u pd=8.6u
* 12.5 uA in 8 um puts each side near weak inversion (gm/Id about 20)

* shared tail
XMT tail ntref_f vss vss sg13_lv_nmos w=40u l=6u ng=8 as=7.5p ad=6.8p ps=51u pd=44u    $ 6 um long, so the tail's supply ripple moves little current
XCs tail vdd cap_cmim w=26u l=26u
* 1 pF holds the tail at RF. It returns to vdd, so that at 1 MHz gates, sources and loads all move with the supply

* loads and RF filter
XRDp vdd det_p vss rppd w=0.5u l=52u b=0
XRDn vdd det_n vss rppd w=0.5u l=52u b=0
* 27 kohm rppd, so I RD tracks Rref across the resistor corners
XCfp det_p vdd cap_cmim w=26u l=26u
XCfn det_n vdd cap_cmim w=26u l=26u
* 1 pF with RD puts the baseband pole near 6 MHz. They return to vdd like RD, so RD or Cf mismatch turns no ripple differential

* tail reference, (vdd - Vgs) / Rref
XRref vdd ntref vss rppd w=0.5u l=108u b=0
XMTr ntref ntref vss vss sg13_lv_nmos w=20u l=6u ng=4 as=4.1p ad=3.4p ps=27u pd=22u
* half the tail, at 12.5 uA
XRtf ntref ntref_f vss rhigh w=0.5u l=1000u b=0     $ 2.7 M, with Ctf a 12 kHz pole so supply ripple leaves the tail current
XCtf ntref_f vss cap_cmim w=58u l=58u     $ 5 pF

* gate bias, one pair's Vgs above a resistor drop that gives the tail its headroom
XR2 vdd nvdet vss rhigh w=0.5u l=80u b=0
XMSr nvdet nvdet nsh vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.54p ad=0.54p ps=4.5u pd=4.5u
* a quarter of one side, near the pair's current density
* 190 kohm below it lifts the tail to about 0.37 V, which the long tail device needs
XR3 nsh vss vss rhigh w=0.5u l=70u b=0
XRfd nvdet vdet_f vss rhigh w=0.5u l=200u b=0
XCfd vdet_f vdd cap_cmim w=40u l=40u
* 2.4 pF to vdd, large against the two Cc, so both ends of each gate network carry the same ripple

* estimated wire capacitance
Cw_gs gate_s vss 5f
Cw_gr gate_r vss 5f
Cw_tail tail vss 5f
Cw_dp det_p vss 8f
Cw_dn det_n vss 8f
.ends detector
