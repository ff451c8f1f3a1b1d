* bbamp: two-stage baseband amplifier with AC coupling at both ends
.subckt bbamp det_p det_n bb_p bb_n lat_p lat_n vdd vss

* bias reference
* Iref = (vdd - Vgs) / (Rref_top + Rref_tap), about 6 uA at tt. The tap lifts the
* stage-1 input bias one tail headroom (about 0.2 V) above the mirror Vgs.
* Both are rhigh against the rppd loads, so I RL rises with temperature to make up for
* the detector's 1/(n UT)^2 and the pairs' 1/(n UT). 143 k at 27 C is 166 k at -40 C
* and 114 k at 125 C, and Iref is 3.4, 6.0 and 9.0 uA at ss_cold, tt and ff, 1.08 V,
* 125 C. I RL also follows the rppd to rhigh corner spread (0.88 at wcs, 1.2 at bcs).
XRref_top vdd vb_in vss rhigh w=0.5u l=33.8u b=0     $ 110 k at 27 C
XRref_tap vb_in nbias vss rhigh w=0.5u l=10.1u b=0     $ 33 k, 0.2 V tail headroom
XMref nbias nbias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ long L for mirror accuracy
XCvb vb_in vss cap_cmim w=36.5u l=36.5u     $ 2 pF, quiets the input bias node
* The reference current moves 1.3 times as fast as vdd. Unfiltered, supply ripple
* moved both tails and, through mismatch, the difference at the latch.
XRnb nbias nbias_f vss rhigh w=0.5u l=1000u b=0     $ 3.2 M, with Cnb a 10 kHz pole: 1 MHz ripple down 40 dB
XCnb nbias_f vss cap_cmim w=58u l=58u     $ 5 pF

* input coupling
XCin_p det_p in_p cap_cmim w=36.5u l=36.5u     $ 2 pF, over ten times the pair's gate
XCin_n det_n in_n cap_cmim w=36.5u l=36.5u
XRin_p in_p vb_in vss rhigh w=0.5u l=820u b=0     $ 2.65 M, 30 kHz with 2 pF
XRin_n in_n vb_in vss rhigh w=0.5u l=820u b=0

* stage 1, linear, about 15 dB
* Mirror units are repeated because one 16 um wide device mirrors 40% high in weak inversion.
XM1p bb1_n in_p tail1 vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u    $ wide for gm/Id near weak inversion, 16 um2 for offset
XM1n bb1_p in_n tail1 vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMt1a tail1 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ four Mref units, 24 uA
XMt1b tail1 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt1c tail1 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt1d tail1 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRL1p vdd bb1_p vss rppd w=1u l=126u b=0     $ 32 k, gm RL of 5.6 (15 dB)
XRL1n vdd bb1_n vss rppd w=1u l=126u b=0

* stage 2, limiting near 0.95 V pp differential
* Its pair is twice stage 1 for gm/Id when hot (16 per volt at ff, 1.08 V, 125 C). Its gate
* puts stage 1's pole at 20 MHz.
XM2p bb_n bb1_p tail2 vss sg13_lv_nmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XM2n bb_p bb1_n tail2 vss sg13_lv_nmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMt2a tail2 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ four Mref units, 24 uA
XMt2b tail2 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt2c tail2 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt2d tail2 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRL2p vdd bb_p vss rppd w=1u l=101u b=0     $ 26 k, the 24 uA tail fully switched gives 1.25 V pp
XRL2n vdd bb_n vss rppd w=1u l=101u b=0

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
XRlat_p lat_p vcm_lat vss rhigh w=0.5u l=820u b=0     $ 2.65 M, 30 kHz with 2 pF
XRlat_n lat_n vcm_lat vss rhigh w=0.5u l=820u b=0

* estimated wire capacitance
Cw_in_p in_p vss 3f
Cw_in_n in_n vss 3f
Cw_bb1_p bb1_p vss 4f
Cw_bb1_n bb1_n vss 4f
Cw_bb_p bb_p vss 5f
Cw_bb_n bb_n vss 5f
Cw_lat_p lat_p vss 5f
Cw_lat_n lat_n vss 5f
Cw_tail1 tail1 vss 2f
Cw_tail2 tail2 vss 2f
Cw_nbias nbias vss 4f
Cw_nbias_f nbias_f vss 4f
Cw_vb_in vb_in vss 4f
Cw_vcm_lat vcm_lat vss 4f
.ends bbamp
