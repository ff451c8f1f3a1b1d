* detector: pseudo-differential square-law envelope detector on a shared tail
.subckt detector lna_out det_p det_n vdd vss

* coupling and gate bias
XCcs lna_out gate_s cap_cmim w=14u l=14u
XCcr vdd gate_r cap_cmim w=14u l=14u
* 300 fF each and equal, so supply ripple reaches both gates alike. Larger, they pass
* more of the ripple that lna_out carries and vdd does not
XRbs vdet_f gate_s vss rppd w=0.5u l=44u b=0
XRbr vdet_f gate_r vss rppd w=0.5u l=44u b=0
* 22 kohm with Cc puts the high-pass near 24 MHz

* signal and replica pair, two fingers each for the common-centroid quad
XMS1 det_n gate_s tail vss sg13_lv_nmos w=8u l=0.6u ng=1 as=2.2p ad=2.2p ps=16.6u pd=16.6u
XMS2 det_n gate_s tail vss sg13_lv_nmos w=8u l=0.6u ng=1 as=2.2p ad=2.2p ps=16.6u pd=16.6u
XMR1 det_p gate_r tail vss sg13_lv_nmos w=8u l=0.6u ng=1 as=2.2p ad=2.2p ps=16.6u pd=16.6u
XMR2 det_p gate_r tail vss sg13_lv_nmos w=8u l=0.6u ng=1 as=2.2p ad=2.2p ps=16.6u pd=16.6u
* 15 uA in 16 um puts each side near weak inversion. Four times the area of the first
* sizing halves the pair's threshold mismatch, which splits the tail's supply ripple unequally

* shared tail
XMT tail ntref_f vss vss sg13_lv_nmos w=160u l=24u ng=8 as=30p ad=27p ps=200u pd=176u    $ 24 um long: the tail node follows vdd, and its gds current sets the detector's ripple difference
XCs tail vdd cap_cmim w=26u l=26u
* 1 pF holds the tail at RF. It returns to vdd, so that at 1 MHz gates, sources and loads all move with the supply

* loads and RF filter
XRDp1 vdd ndp vss rppd w=1u l=52u b=0
XRDp2 ndp det_p vss rppd w=1u l=52u b=0
XRDn1 vdd ndn vss rppd w=1u l=52u b=0
XRDn2 ndn det_n vss rppd w=1u l=52u b=0
* 27 kohm rppd each, two halves for the interleaved pair, so I RD tracks Rref across the resistor corners.
* 1 um wide for a quarter of the 0.5 um bars' mismatch
XCfp det_p vdd cap_cmim w=26u l=26u
XCfn det_n vdd cap_cmim w=26u l=26u
* 1 pF with RD puts the baseband pole near 6 MHz. They return to vdd like RD, so RD or Cf mismatch turns no ripple differential

* tail reference, (vdd - Vgs) / Rref
XRref1 vdd nref vss rppd w=0.5u l=54u b=0
XRref2 nref ntref vss rppd w=0.5u l=54u b=0
XMTr ntref ntref vss vss sg13_lv_nmos w=80u l=24u ng=4 as=16p ad=14p ps=100u pd=88u
* half the tail, at 15 uA
XRtf1 ntref ntf1 vss rhigh w=0.5u l=100u b=0
XRtf2 ntf1 ntf2 vss rhigh w=0.5u l=100u b=0
XRtf3 ntf2 ntf3 vss rhigh w=0.5u l=100u b=0
XRtf4 ntf3 ntf4 vss rhigh w=0.5u l=100u b=0
XRtf5 ntf4 ntf5 vss rhigh w=0.5u l=100u b=0
XRtf6 ntf5 ntf6 vss rhigh w=0.5u l=100u b=0
XRtf7 ntf6 ntf7 vss rhigh w=0.5u l=100u b=0
XRtf8 ntf7 ntf8 vss rhigh w=0.5u l=100u b=0
XRtf9 ntf8 ntf9 vss rhigh w=0.5u l=100u b=0
XRtf10 ntf9 ntref_f vss rhigh w=0.5u l=100u b=0
XCtf ntref_f vss cap_cmim w=58u l=58u
* 3.2 Mohm and 5 pF, a 10 kHz pole, so supply ripple leaves the tail current

* gate bias, one pair's Vgs above a resistor drop that gives the tail its headroom
XR2 vdd nvdet vss rhigh w=0.5u l=80u b=0
XMSr nvdet nvdet nsh vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.54p ad=0.54p ps=4.5u pd=4.5u
* a quarter of one side's width at 1.7 uA, about half the pair's current density
* 230 kohm below it lifts the tail to about 0.37 V, which the long tail device needs
XR3 nsh vss vss rhigh w=0.5u l=70u b=0
XRfd1 nvdet nfd vss rhigh w=0.5u l=100u b=0
XRfd2 nfd vdet_f vss rhigh w=0.5u l=100u b=0
XCfd vdet_f vdd cap_cmim w=40u l=40u
* 2.4 pF to vdd, large against the two Cc, so both ends of each gate network carry the same ripple

.ends detector
