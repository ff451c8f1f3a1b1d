* lna: DC block, degenerated cascode common-source stage
.subckt lna rf_in vbias_f vcas_f lna_out vdd vss

* DC block and gate feed
XCdc rf_in gate cap_cmim w=58u l=58u
* 5 pF, so the match sees the gate and not the block
XRiso vbias_f gate vss rhigh w=0.5u l=37u b=0
* 120 kohm, far above the 2.5 kohm resonant node, and a second pole with Cdc for ripple on vbias_f

* input device
XM1 mid gate src vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.7p ad=2.2p ps=12.4u pd=10.2u
* five 2 um fingers, the replica's finger, in moderate inversion near 145 uA
XRs src vss vss rppd w=2u l=10u b=0
* 1.3 kohm, about 0.19 V of DC degeneration. Its drop rises with the current, so the gate rises with temperature
XCsrc src vss cap_cmim w=58u l=58u
* 5 pF, 36 ohm at 868 MHz

* cascode
XM2 lna_out vcas_f mid vss sg13_lv_nmos w=10u l=0.26u ng=5 as=2.2p ad=2.7p ps=10.2u pd=12.4u
* twice minimum length for output resistance, so lna_out follows vdd at 1 MHz
XCcas vcas_f vss cap_cmim w=20u l=20u
* local RF ground for the cascode gate

* load
XRL vdd lna_out vss rppd w=2u l=10.5u b=0
* 1.4 kohm, gm RL near 2.3 with the output pole well above 868 MHz

.ends lna
