* testmux: filtered bias or positive baseband to the test pad, selects active low
.subckt testmux vbias_f bb_p sel_bias_b sel_bb_b test_pad vdd vss

* local select inverters, the second one regenerating the pmos gate next to the switch
XMP1 sel_bias sel_bias_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 sel_bias sel_bias_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 sel_bias_l sel_bias vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2 sel_bias_l sel_bias vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3 sel_bb sel_bb_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN3 sel_bb sel_bb_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 sel_bb_l sel_bb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN4 sel_bb_l sel_bb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* vbias_f gate, minimum width to keep leakage and injected charge small
* nmos: minimum devices in series, because minimum length leaks least here (halo).
* Two leaked 587 pA at ff_hot with the pad at vss, over the 570 pA that moves the LNA
* bias by 0.1% through vbias_f's filter, so a third one takes it to about 365 pA.
XMN5 vbias_f sel_bias bias_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN8 bias_mid sel_bias bias_mid2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN6 bias_mid2 sel_bias test_pad vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* pmos: 1 um long cuts the off current with the pad at vdd by about 9
XMP5 vbias_f sel_bias_l test_pad vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bb_p gate, 0.4 to 2.4 kohm over bb_p's swing at tt and ff_hot and up to 6.4 kohm at
* ss_cold, in series with bb_p's own 26 kohm load
XMN7 bb_p sel_bb test_pad vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP7 bb_p sel_bb_l test_pad vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends testmux
