* testmux off leakage of the vbias_f gate, pad at either rail
.param vdd=1.2

Vdd vdd 0 {vdd}
Vss vss 0 0
Vlow sel_off 0 0

* both selects inactive, pad at vss
Xinv_bias0 sel_bias_b0 sel_off vdd vss sg13g2_inv_1
Xinv_bb0 sel_bb_b0 sel_off vdd vss sg13g2_inv_1
Vbias0 vbias0 0 0.55
Vbb0 bb0 0 {vdd/2}
Vpad0 pad0 0 0
Xmux0 vbias0 bb0 sel_bias_b0 sel_bb_b0 pad0 vdd vss testmux

* both selects inactive, pad at vdd
Xinv_bias1 sel_bias_b1 sel_off vdd vss sg13g2_inv_1
Xinv_bb1 sel_bb_b1 sel_off vdd vss sg13g2_inv_1
Vbias1 vbias1 0 0.55
Vbb1 bb1 0 {vdd/2}
Vpad1 pad1 0 {vdd}
Xmux1 vbias1 bb1 sel_bias_b1 sel_bb_b1 pad1 vdd vss testmux

.control
set num_threads=1
op

* current drawn out of vbias_f
let leak_pad_vss_pa = -i(vbias0)*1e12
let leak_pad_vdd_pa = -i(vbias1)*1e12
let leak_pa = abs(leak_pad_vss_pa)
if abs(leak_pad_vdd_pa) gt leak_pa
  let leak_pa = abs(leak_pad_vdd_pa)
end
echo "leak_pad_vss_pa = $&leak_pad_vss_pa"
echo "leak_pad_vdd_pa = $&leak_pad_vdd_pa"
echo "leak_pa = $&leak_pa"
.endc
