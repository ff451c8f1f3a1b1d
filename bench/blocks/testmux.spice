* testmux block bench: on-resistance, off leakage of the vbias_f gate, injected charge, pad settling
.param vdd=1.2

Vdd vdd 0 {vdd}
Vss vss 0 0

* controller-side select levels, each mux behind its own kit inverters
Vhigh sel_on 0 {vdd}
Vlow sel_off 0 0

* bias gate on, 10 mV across it at mid-rail
Xinv_bias1 sel_bias_b1 sel_on vdd vss sg13g2_inv_1
Xinv_bb1 sel_bb_b1 sel_off vdd vss sg13g2_inv_1
Vbias1 vbias1 0 {vdd/2}
Vbb1 bb1 0 {vdd/2}
Vpad1 pad1 0 {vdd/2-0.01}
Xmux1 vbias1 bb1 sel_bias_b1 sel_bb_b1 pad1 vdd vss testmux

* baseband gate on, 10 mV across it at mid-rail
Xinv_bias2 sel_bias_b2 sel_off vdd vss sg13g2_inv_1
Xinv_bb2 sel_bb_b2 sel_on vdd vss sg13g2_inv_1
Vbias2 vbias2 0 {vdd/2}
Vbb2 bb2 0 {vdd/2}
Vpad2 pad2 0 {vdd/2-0.01}
Xmux2 vbias2 bb2 sel_bias_b2 sel_bb_b2 pad2 vdd vss testmux

* both off, vbias_f at 0.55 V, pad at vss
Xinv_bias3 sel_bias_b3 sel_off vdd vss sg13g2_inv_1
Xinv_bb3 sel_bb_b3 sel_off vdd vss sg13g2_inv_1
Vbias3 vbias3 0 0.55
Vbb3 bb3 0 {vdd/2}
Vpad3 pad3 0 0
Xmux3 vbias3 bb3 sel_bias_b3 sel_bb_b3 pad3 vdd vss testmux

* both off, vbias_f at 0.55 V, pad at vdd
Xinv_bias4 sel_bias_b4 sel_off vdd vss sg13g2_inv_1
Xinv_bb4 sel_bb_b4 sel_off vdd vss sg13g2_inv_1
Vbias4 vbias4 0 0.55
Vbb4 bb4 0 {vdd/2}
Vpad4 pad4 0 {vdd}
Xmux4 vbias4 bb4 sel_bias_b4 sel_bb_b4 pad4 vdd vss testmux

* charge at the bias gate edges: both ends held at 0.55 V, so only injected
* charge flows. The gate turns on at 100 ns and off at 300 ns.
Vsel5 sel5 0 PWL(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0)
Xinv_bias5 sel_bias_b5 sel5 vdd vss sg13g2_inv_1
Xinv_bb5 sel_bb_b5 sel_off vdd vss sg13g2_inv_1
Vbias5 vbias5 0 0.55
Vbb5 bb5 0 {vdd/2}
Vpad5 pad5 0 0.55
Xmux5 vbias5 bb5 sel_bias_b5 sel_bb_b5 pad5 vdd vss testmux

* baseband to a loaded pad: bb_p at mid-rail through 1 kohm, the stated 1 Mohm
* and 1 pF active probe on the pad, select at 500 ns
Vsel6 sel6 0 PWL(0 0 500n 0 501n {vdd})
Xinv_bias6 sel_bias_b6 sel_off vdd vss sg13g2_inv_1
Xinv_bb6 sel_bb_b6 sel6 vdd vss sg13g2_inv_1
Vbias6 vbias6 0 0.55
Vbb6 bb_source6 0 {vdd/2}
Rbb6 bb_source6 bb6 1k
Ctester6 pad6 0 1p
Rtester6 pad6 0 1Meg
Xmux6 vbias6 bb6 sel_bias_b6 sel_bb_b6 pad6 vdd vss testmux

.control
set num_threads=1
op
* Under 1 nA (10 Mohm) a gate counts as open.
let mux_ok = 1
if i(vpad1) lt 1n
  echo "Error: no current through the bias gate"
  let mux_ok = 0
end
if i(vpad2) lt 1n
  echo "Error: no current through the baseband gate"
  let mux_ok = 0
end
if mux_ok
  let ron_bias_kohm = 0.01/i(vpad1)/1e3
  let ron_bb_kohm = 0.01/i(vpad2)/1e3
  echo "ron_bias_kohm = $&ron_bias_kohm"
  echo "ron_bb_kohm = $&ron_bb_kohm"
end

* current drawn out of vbias_f by the off mux
let leak_bias_pad0_pa = i(vbias3)*-1e12
let leak_bias_padvdd_pa = i(vbias4)*-1e12
echo "leak_bias_pad0_pa = $&leak_bias_pad0_pa"
echo "leak_bias_padvdd_pa = $&leak_bias_padvdd_pa"

* charge drawn out of vbias_f at each edge, on a fine time step
save i(vbias5)
tran 0.1n 450n 0 0.2n
meas tran charge_on integ i(vbias5) from=90n to=250n
meas tran charge_off integ i(vbias5) from=290n to=450n
let q_on_fc = charge_on*-1e15
let q_off_fc = charge_off*-1e15
echo "q_on_fc = $&q_on_fc"
echo "q_off_fc = $&q_off_fc"

save v(pad6) v(vdd)
tran 0.1n 3.5u 0 0.5n
meas tran pad_final find v(pad6) at=3.4u
let pad_ratio_bb = pad_final/(0.5*mean(v(vdd)))
echo "pad_ratio_bb = $&pad_ratio_bb"
let pad_90 = 0.9*pad_final
meas tran pad_rise when v(pad6)=$&pad_90 rise=1
let settle_bb_ns = (pad_rise - 500n)/1n
echo "settle_bb_ns = $&settle_bb_ns"
.endc
