* bbamp: two-stage baseband amplifier with AC coupling at both ends
.subckt bbamp det_p det_n bb_p bb_n lat_p lat_n vdd vss

* bias reference
* Iref = (vdd - Vgs) / (Rref_top + Rref_tap), about 6 uA at tt. The tap lifts the
* stage-1 input bias 0.10 to 0.14 V above the mirror Vgs, which is enough for the tail
* and leaves the pair 0.20 V of drain headroom at ff, 1.08 V, 125 C.
* Both are rhigh against the rppd loads, so I RL rises with temperature to make up for
* the detector's 1/(n UT)^2 and the pairs' 1/(n UT). 143 k at 27 C is 166 k at -40 C
* and 114 k at 125 C, and Iref is 3.4, 6.0 and 9.0 uA at ss_cold, tt and ff, 1.08 V,
* 125 C. I RL also follows the rppd to rhigh corner spread (0.88 at wcs, 1.2 at bcs).
XRref_top vdd vb_in vss rhigh w=0.5u l=37.9u b=0     $ 123 k at 27 C
XRref_tap vb_in nbias vss rhigh w=0.5u l=6.0u b=0     $ 20 k, 0.12 V tail headroom
XMref nbias nbias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ long L for mirror accuracy
XCvb vb_in vss cap_cmim w=36.5u l=36.5u     $ 2 pF, quiets the input bias node
* The reference current moves 1.3 times as fast as vdd. Unfiltered, supply ripple
* moved both tails and, through mismatch, the difference at the latch.
* 3.2 M in ten 100 um bars, with Cnb a 10 kHz pole: 1 MHz ripple down 40 dB
XRnb1 nbias nnb1 vss rhigh w=0.5u l=100u b=0
XRnb2 nnb1 nnb2 vss rhigh w=0.5u l=100u b=0
XRnb3 nnb2 nnb3 vss rhigh w=0.5u l=100u b=0
XRnb4 nnb3 nnb4 vss rhigh w=0.5u l=100u b=0
XRnb5 nnb4 nnb5 vss rhigh w=0.5u l=100u b=0
XRnb6 nnb5 nnb6 vss rhigh w=0.5u l=100u b=0
XRnb7 nnb6 nnb7 vss rhigh w=0.5u l=100u b=0
XRnb8 nnb7 nnb8 vss rhigh w=0.5u l=100u b=0
XRnb9 nnb8 nnb9 vss rhigh w=0.5u l=100u b=0
XRnb10 nnb9 nbias_f vss rhigh w=0.5u l=100u b=0
XCnb nbias_f vss cap_cmim w=58u l=58u     $ 5 pF

* input coupling
* 6 pF a side in two 3 pF units, so Rin needs only 0.70 M and the pair's gate capacitance divides less of the signal
XCin_p1 det_p in_p cap_cmim w=44.7u l=44.7u
XCin_p2 det_p in_p cap_cmim w=44.7u l=44.7u
XCin_n1 det_n in_n cap_cmim w=44.7u l=44.7u
XCin_n2 det_n in_n cap_cmim w=44.7u l=44.7u
* 0.70 M of rppd in fifteen 90 um bars a side, 30 kHz with 6 pF. rppd holds the corner near
* 30 kHz over temperature and the resistor corners, where rhigh fell to 15 kHz at ss_cold.
* That droop is what pulls bb1 below zero at the first preamble 0, because stage 2 limits.
XRin_p1 in_p nin_p1 vss rppd w=0.5u l=90u b=0
XRin_p2 nin_p1 nin_p2 vss rppd w=0.5u l=90u b=0
XRin_p3 nin_p2 nin_p3 vss rppd w=0.5u l=90u b=0
XRin_p4 nin_p3 nin_p4 vss rppd w=0.5u l=90u b=0
XRin_p5 nin_p4 nin_p5 vss rppd w=0.5u l=90u b=0
XRin_p6 nin_p5 nin_p6 vss rppd w=0.5u l=90u b=0
XRin_p7 nin_p6 nin_p7 vss rppd w=0.5u l=90u b=0
XRin_p8 nin_p7 nin_p8 vss rppd w=0.5u l=90u b=0
XRin_p9 nin_p8 nin_p9 vss rppd w=0.5u l=90u b=0
XRin_p10 nin_p9 nin_p10 vss rppd w=0.5u l=90u b=0
XRin_p11 nin_p10 nin_p11 vss rppd w=0.5u l=90u b=0
XRin_p12 nin_p11 nin_p12 vss rppd w=0.5u l=90u b=0
XRin_p13 nin_p12 nin_p13 vss rppd w=0.5u l=90u b=0
XRin_p14 nin_p13 nin_p14 vss rppd w=0.5u l=90u b=0
XRin_p15 nin_p14 vb_in vss rppd w=0.5u l=90u b=0
XRin_n1 in_n nin_n1 vss rppd w=0.5u l=90u b=0
XRin_n2 nin_n1 nin_n2 vss rppd w=0.5u l=90u b=0
XRin_n3 nin_n2 nin_n3 vss rppd w=0.5u l=90u b=0
XRin_n4 nin_n3 nin_n4 vss rppd w=0.5u l=90u b=0
XRin_n5 nin_n4 nin_n5 vss rppd w=0.5u l=90u b=0
XRin_n6 nin_n5 nin_n6 vss rppd w=0.5u l=90u b=0
XRin_n7 nin_n6 nin_n7 vss rppd w=0.5u l=90u b=0
XRin_n8 nin_n7 nin_n8 vss rppd w=0.5u l=90u b=0
XRin_n9 nin_n8 nin_n9 vss rppd w=0.5u l=90u b=0
XRin_n10 nin_n9 nin_n10 vss rppd w=0.5u l=90u b=0
XRin_n11 nin_n10 nin_n11 vss rppd w=0.5u l=90u b=0
XRin_n12 nin_n11 nin_n12 vss rppd w=0.5u l=90u b=0
XRin_n13 nin_n12 nin_n13 vss rppd w=0.5u l=90u b=0
XRin_n14 nin_n13 nin_n14 vss rppd w=0.5u l=90u b=0
XRin_n15 nin_n14 vb_in vss rppd w=0.5u l=90u b=0

* stage 1, linear, about 17 dB
* Mirror units are repeated because one 16 um wide device mirrors 40% high in weak inversion.
* Its offset unbalances stage 2, which then turns the common-mode ripple at bb1 into a
* difference. 48 by 2 um halves that offset against 24 by 1 um at the same gm/Id.
* two fingers a side, drawn ABBA
XM1p1 bb1_n in_p tail1 vss sg13_lv_nmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u    $ wide for gm/Id near weak inversion
XM1p2 bb1_n in_p tail1 vss sg13_lv_nmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XM1n1 bb1_p in_n tail1 vss sg13_lv_nmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XM1n2 bb1_p in_n tail1 vss sg13_lv_nmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMt1a tail1 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ four Mref units, 24 uA
XMt1b tail1 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt1c tail1 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt1d tail1 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 39 k in two halves for the interleaved loads, gm RL of 7.1 at tt
XRL1p1 vdd nl1p vss rppd w=1u l=75u b=0
XRL1p2 nl1p bb1_p vss rppd w=1u l=75u b=0
XRL1n1 vdd nl1n vss rppd w=1u l=75u b=0
XRL1n2 nl1n bb1_n vss rppd w=1u l=75u b=0

* noise bandwidth
* The latch samples the instantaneous difference, so every hertz that reaches it adds noise.
* With RL1 and the pair's output resistance the two caps set the baseband's dominant pole:
* 1.33 MHz at tt, 1.06 MHz at ss_cold, 1.84 MHz at ff_hot. The clk runs free, so the first
* preamble 0 can be sampled 125 ns before its mid-bit, and bb1 must have crossed zero by then
* at ss_cold. The upper limit is the 2 MHz noise bandwidth at ff_hot.
XCbw_a bb1_p bb1_n cap_cmim w=23.1u l=23.1u     $ 0.80 pF each, plates swapped so both sides see one bottom plate
XCbw_b bb1_n bb1_p cap_cmim w=23.1u l=23.1u

* stage 2, limiting
* A wide pair for gm/Id when hot, where its drains have only 0.17 V above the tail.
XM2p1 bb_n bb1_p tail2 vss sg13_lv_nmos w=64u l=1u as=21.76p ad=21.76p ps=128.68u pd=128.68u
XM2p2 bb_n bb1_p tail2 vss sg13_lv_nmos w=64u l=1u as=21.76p ad=21.76p ps=128.68u pd=128.68u
XM2n1 bb_p bb1_n tail2 vss sg13_lv_nmos w=64u l=1u as=21.76p ad=21.76p ps=128.68u pd=128.68u
XM2n2 bb_p bb1_n tail2 vss sg13_lv_nmos w=64u l=1u as=21.76p ad=21.76p ps=128.68u pd=128.68u
XMt2a tail2 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ four Mref units, 24 uA
XMt2b tail2 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt2c tail2 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt2d tail2 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 30 k in two halves, as much as the hot, low-supply headroom allows
XRL2p1 vdd nl2p vss rppd w=1u l=58u b=0
XRL2p2 nl2p bb_p vss rppd w=1u l=58u b=0
XRL2n1 vdd nl2n vss rppd w=1u l=58u b=0
XRL2n2 nl2n bb_n vss rppd w=1u l=58u b=0

* latch common mode, 0.6 vdd
* Equal 40 k segments, two above and three below, so the ratio holds over process.
XRcm1 vdd cm_mid vss rppd w=0.5u l=78u b=0
XRcm2 cm_mid vcm_lat vss rppd w=0.5u l=78u b=0
XRcm3 vcm_lat cm_low1 vss rppd w=0.5u l=78u b=0
XRcm4 cm_low1 cm_low2 vss rppd w=0.5u l=78u b=0
XRcm5 cm_low2 vss vss rppd w=0.5u l=78u b=0
XCcm vcm_lat vss cap_cmim w=36.5u l=36.5u     $ 2 pF, 1.7 MHz with the 48 k divider

* latch-input coupling
XClat_p bb_p lat_p cap_cmim w=36.5u l=36.5u     $ 2 pF, swamps latch gate and kickback
XClat_n bb_n lat_n cap_cmim w=36.5u l=36.5u
* 2.65 M in nine 91 um bars a side, 30 kHz with 2 pF
XRlat_p1 lat_p nlat_p1 vss rhigh w=0.5u l=91.1u b=0
XRlat_p2 nlat_p1 nlat_p2 vss rhigh w=0.5u l=91.1u b=0
XRlat_p3 nlat_p2 nlat_p3 vss rhigh w=0.5u l=91.1u b=0
XRlat_p4 nlat_p3 nlat_p4 vss rhigh w=0.5u l=91.1u b=0
XRlat_p5 nlat_p4 nlat_p5 vss rhigh w=0.5u l=91.1u b=0
XRlat_p6 nlat_p5 nlat_p6 vss rhigh w=0.5u l=91.1u b=0
XRlat_p7 nlat_p6 nlat_p7 vss rhigh w=0.5u l=91.1u b=0
XRlat_p8 nlat_p7 nlat_p8 vss rhigh w=0.5u l=91.1u b=0
XRlat_p9 nlat_p8 vcm_lat vss rhigh w=0.5u l=91.1u b=0
XRlat_n1 lat_n nlat_n1 vss rhigh w=0.5u l=91.1u b=0
XRlat_n2 nlat_n1 nlat_n2 vss rhigh w=0.5u l=91.1u b=0
XRlat_n3 nlat_n2 nlat_n3 vss rhigh w=0.5u l=91.1u b=0
XRlat_n4 nlat_n3 nlat_n4 vss rhigh w=0.5u l=91.1u b=0
XRlat_n5 nlat_n4 nlat_n5 vss rhigh w=0.5u l=91.1u b=0
XRlat_n6 nlat_n5 nlat_n6 vss rhigh w=0.5u l=91.1u b=0
XRlat_n7 nlat_n6 nlat_n7 vss rhigh w=0.5u l=91.1u b=0
XRlat_n8 nlat_n7 nlat_n8 vss rhigh w=0.5u l=91.1u b=0
XRlat_n9 nlat_n8 vcm_lat vss rhigh w=0.5u l=91.1u b=0

.ends bbamp
