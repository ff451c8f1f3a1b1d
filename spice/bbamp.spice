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
XRnb nbias nbias_f vss rhigh w=0.5u l=1000u b=0     $ 3.2 M, with Cnb a 10 kHz pole: 1 MHz ripple down 40 dB
XCnb nbias_f vss cap_cmim w=58u l=58u     $ 5 pF

* input coupling
XCin_p det_p in_p cap_cmim w=44.7u l=44.7u     $ 3 pF, so the pair's gate takes less of the signal
XCin_n det_n in_n cap_cmim w=44.7u l=44.7u
XRin_p in_p vb_in vss rhigh w=0.5u l=547u b=0     $ 1.77 M, 30 kHz with 3 pF
XRin_n in_n vb_in vss rhigh w=0.5u l=547u b=0

* stage 1, linear, about 17 dB
* Mirror units are repeated because one 16 um wide device mirrors 40% high in weak inversion.
XM1p bb1_n in_p tail1 vss sg13_lv_nmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u    $ wide for gm/Id near weak inversion
XM1n bb1_p in_n tail1 vss sg13_lv_nmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMt1a tail1 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ four Mref units, 24 uA
XMt1b tail1 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt1c tail1 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt1d tail1 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRL1p vdd bb1_p vss rppd w=1u l=150u b=0     $ 39 k, gm RL of 7.1 at tt
XRL1n vdd bb1_n vss rppd w=1u l=150u b=0

* noise bandwidth
* The latch samples the instantaneous difference, so every hertz that reaches it adds noise.
* With RL1 and the pair's output resistance the two caps set the baseband's dominant pole:
* 1.2 MHz at tt, 0.9 MHz at ss_cold, 1.6 MHz at ff, 1.08 V, 125 C. Lower at ss_cold, the
* first preamble 1 would still hold bb1 above zero at the first 0's mid-bit.
XCbw_a bb1_p bb1_n cap_cmim w=25u l=25u     $ 0.94 pF each, plates swapped so both sides see one bottom plate
XCbw_b bb1_n bb1_p cap_cmim w=25u l=25u

* stage 2, limiting
* A wide pair for gm/Id when hot, where its drains have only 0.17 V above the tail.
XM2p bb_n bb1_p tail2 vss sg13_lv_nmos w=128u l=1u as=43.52p ad=43.52p ps=256.68u pd=256.68u
XM2n bb_p bb1_n tail2 vss sg13_lv_nmos w=128u l=1u as=43.52p ad=43.52p ps=256.68u pd=256.68u
XMt2a tail2 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ four Mref units, 24 uA
XMt2b tail2 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt2c tail2 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt2d tail2 nbias_f vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRL2p vdd bb_p vss rppd w=1u l=116u b=0     $ 30 k, as much as the hot, low-supply headroom allows
XRL2n vdd bb_n vss rppd w=1u l=116u b=0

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
