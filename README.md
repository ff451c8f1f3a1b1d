# MOSWUR

MOSWUR is an 868 MHz on-off-keyed wake-up receiver macro for an SG13G2 microcontroller. It recovers a 1 Mb/s wake pattern at -45 dBm from a 50 ohm antenna port while the core sleeps, on a 1.08 to 1.32 V supply shared with the core. Every device is sg13_lv, and the circuit is hand-written SPICE on the IHP SG13G2 PDK. The RF core (LNA, its bias and the detector), the baseband amplifier, the latch and the test mux are drawn in Magic from the kit's generators, and the receiver's sign-off rows run on their extracted netlists. The kit's logic cells at the latch and the test-pad selects (sg13g2_buf_1, sg13g2_inv_1) are simulated from their schematics.

The antenna feeds an off-core L-match and a cascode common-source LNA. Its gate bias comes from a divider of rhigh and rppd that runs from vdd to a diode-connected replica of M1, so the gate tracks M1's threshold and rises with temperature by what holds gm, and the gain stays flat from -40 to 125 C. A pseudo-differential square-law detector with a matched replica branch turns the carrier into a differential envelope, and supply ripple reaches both branches alike. A two-stage AC-coupled baseband amplifier, whose bias reference is rhigh against rppd loads so that its gain rises with temperature, drives a StrongARM latch clocked at 4 MHz, and the bit is the latch sample nearest mid-bit. A capacitor across the first stage's loads sets the baseband's dominant pole between 1.1 and 1.9 MHz over the corners, because the latch samples the instantaneous difference and every hertz beyond what a 1 Mb/s bit needs only adds noise. The input coupling's resistor is rppd, so its corner stays near 30 kHz over temperature. Its droop over the first preamble 1 is what carries the first 0 across zero in time for a clk that samples early. A small SystemVerilog test controller on a three-wire tester port selects what the test pad shows and counts latch ones.

## Block diagram

```
 antenna (50 ohm) ── L-match (off core, L with Q = 10) ── rf_in
 ┌─────────────────────────── rfcore (drawn) ─────────────────────────────┐
 │ tcbias   vdd ─ rppd ─ rhigh ─┬─ rppd ─ MR (replica of one M1 finger)    │
 │                              └─ Rf/Cf ─ vbias_f ─ Riso ─┐               │
 │ lna      rf_in ─ Cdc (5 pF) ─ M1 gate, M1 degenerated in rppd            │
 │          M1 ─ M2 cascode ─ RL ─ vdd                      lna_out         │
 │ detector lna_out ─ Cc ─ MS gate      vdd ─ Cc ─ MR gate (replica)        │
 │          shared tail (vdd - Vgs)/Rref, bypassed at RF, RD loads to vdd   │
 └──────────────────────────────────────────────── det_p, det_n ───────────┘
 det_p/n ─ bbamp (drawn): 30 kHz ─ stage 1 (pole 1.1 to 1.9 MHz) ─ bb1_p/n ─ stage 2 ─ bb_p/n ─ 30 kHz ─ lat_p/n
 lat_p/n ─ latch (drawn: clock buffer, StrongARM, NAND SR latch) ─ data
 vbias_f, bb_p ─ testmux (drawn, two transmission gates) ─ test_pad
 data, tst_clk, tst_din ─ test controller (RTL) ─ sel_bias, sel_bb, tst_dout
```

## Results

Every figure of the sign-off benches below comes from `signoff run signoff/moswur.toml` inside the `.ci/run` named at the end of this section, with all four blocks extracted (capacitance only) and the kit's logic cells simulated from their schematics with junction areas. signoff's table labels the transient rows "met on the schematic" because those kit cells have no layout. The model, logic, flow and test-pad rows of that run are in their own sections below.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| burst bit errors at -45 dBm, clk rise on mid-bit | 0 | 0 | 0 | 0 |
| the same with each clk rise 124.5 ns before mid-bit (own row) | 0 | 0 | 0 (0 at 1.32 V) | 0 |
| burst bit errors at -42 dBm, 100 mV 20 MHz ripple, both worst ripple phases, clk rise on mid-bit | 0 | 0 | 0 | |
| the same with each clk rise 124.5 ns before mid-bit (own rows) | 0 | 0 | 0 | |
| burst bit errors at -51 dBm (stretch) | 0 | 0 | | |
| decision margin at -45 dBm, clk rise on mid-bit (own row) | at least 36 mV | 162.7 mV | 99.5 mV | 132.7 mV |
| decision margin at -45 dBm, clk rise 124.5 ns before mid-bit (own row) | at least 36 mV | 138.5 mV | 60.6 mV (117.7 mV at 1.32 V) | 143.4 mV |
| decision margin at ff, 1.08 V, 125 C, clk rise on mid-bit (own row) | at least 36 mV | | | 63.4 mV |
| supply current at -45 dBm | 500 uA | 280.9 uA | | |
| ones counted over 0xA5 | 12 to 20 | 16 | | |
| ones read by a tester polling at 71 kHz, 500 kHz, 909 kHz | 16 | 16, 16, 16 | | |
| gain, port to detector gate | 18 dB | 23.1 dB | 21.2 dB | 23.9 dB |
| gain variation, -40 to 125 C, worst supply | 1.5 dB (stretch 0.8) | | | 0.71 dB at 1.32 V (0.25 dB at best) |
| supply rejection at 1 MHz | 20 dB | 33.3 dB | 36.3 dB | 25.8 dB |
| supply rejection, worst of 30 mismatch samples | 20 dB (own rows: 26 dB at tt, 20 dB at ss_cold and ff_hot) | 27.6 dB | 25.7 dB | 23.5 dB |
| detector gate ripple difference at 1 MHz (own row) | -60 dB | -81.1 dB | -82.9 dB | -72.3 dB |
| M2 above saturation after the -45 dBm peak (own row) | at least 60 mV | 276.7 mV | 407.3 mV | 73.6 mV (98.4 mV at 1.08 V) |
| latch offset, 3 sigma of 40 samples | 40 mV | 20.4 mV | | |
| latch offset with no mismatch (own row) | 1 mV | -0.08 mV | -0.08 mV | -0.08 mV |
| bit errors of 16,000 at -46 dBm, latch at 26 mV, model (own row) | 16 | 0 | 0 | 0 |
| the same at ff, 1.08 V, 125 C, latch at 25 mV (own row, pending) | 16 | | | 102 |

With the clk rise on mid-bit the smallest margin is the first preamble 0 at ss_cold, 63.5 mV over its 36 mV limit, and at ff, 1.08 V, 125 C it keeps 27.4 mV. With every clk rise 124.5 ns early, the corner that the free-running clk can give, every bit is decided right at the three corners, at ss, 1.32 V, -40 C and under the ripple at tt and ss_cold, and the smallest margin is again the first preamble 0 at ss_cold, 24.6 mV over the limit (80.7 and 85.0 mV at the two ripple phases there, and 202.4 and 208.3 mV at tt, from the same run's burst log). The other thin margins are the cascode's at ff_hot (13.6 mV over its 60 mV) and the worst mismatch sample at tt (1.6 dB over the project's 26 dB, 7.6 dB over the specification's 20 dB). The rppd input coupling (DR-47, design notes) took the mid-bit margin at ss_cold from 51.7 to 99.5 mV and the 3-sigma part at ff, 1.08 V, 125 C from 180 to 102 errors of 16,000 at -46 dBm, which still stands in `signoff/pending`. Its larger Cin passes 0.7 dB more of the detector's own ripple difference, and the worst mismatch samples fell from 27.9, 26.4 and 23.6 dB to 27.6, 25.7 and 23.5 dB.

In the `.ci/run` on a clean clone that these figures come from (2026-12-25, commit 5b7e531), the whole run took 43 min 44 s of wall time on 8 cores and 250.5 min of CPU time (249.0 min user, 1.6 min system). Both are over budget, the wall time by 13.7 minutes and the CPU time by 100.5 minutes, and a two-core machine would need about 125 minutes, over its 120-minute limit (`signoff/pending`). The run before these changes took 29 min 0 s and 157.1 min. The carrier transients take most of it. The thirteen burst runs of the receiver's rows took 7,586 s of ngspice analysis to the end of their first burst (448 to 785 s each, and the four ripple runs then run a second burst of 18.5 us), and the three test-pad runs 2,710 s. The early-clk rows added six of those runs: four bursts at -45 dBm (448 to 480 s) and two ripple runs (654 and 679 s to the end of the first burst). The rppd input coupling made each receiver transient 8% slower per time point (a 6 us copy of the burst deck, 141 against 131 s of analysis with the old bbamp beside it under the same load, `signoff sim` on scratch configurations, every block extracted), and its first drawing in sixty bars 19%. The bursts that no count row reads now stop after the burst, which saves about a tenth of a burst without ripple and a fifth with it. Trapezoidal integration at reltol 2e-3 instead of 1e-3 took 21% of the time points out of a burst and read every bit's margin 1.5 to 3.7% lower (a copy of the burst deck at tt with every clk rise 124.5 ns early, `signoff sim` on a scratch configuration, every block extracted). It would move every burst figure of the sign-off, so it was not adopted here, and the budget is the open item.

The decision margin is the smallest latch-input difference on the correct side at the decision edges. The sign-off bursts put a clk rise on each mid-bit unless a row says otherwise. In use the clk runs free against the transmitter, so the deciding sample can lie anywhere up to 125 ns from mid-bit, and the early-clk rows move every clk rise 124.5 ns ahead of it, where the first preamble 0 has had the least time to leave the first 1. The limit of 36 mV holds at either phase and covers the latch's 3-sigma offset at ff, 1.08 V, 125 C (24.7 mV from 40 samples, `signoff sim signoff/moswur.toml latch_offset --corner ff_hot --at vdd=1.08 --samples 40`, extracted latch, against 25.2 mV on the schematic with the ramp bench before it) and the 10 mV that the ripple cost there. The transient has no noise, so noise is not in that budget. The 20 MHz ripple residue at the latch input, at the clk edges of the burst's carrier-free phase search, is at most 1.2 mV at tt and 0.9 mV at ss_cold with the clk rise on mid-bit, and 1.7 and 1.4 mV with it 124.5 ns early (the ripple rows' runs in the `.ci/run` named above, every block extracted). Before the baseband's dominant pole it was about 9 mV at tt (DR-14, schematic). The detector's weak-inversion law and the baseband gm fall with temperature, so the baseband reference is rhigh against rppd loads and its current rises from 3.4 uA at ss_cold to 9.0 uA at ff, 1.08 V, 125 C. Before that change the margin at the crossing was 21.0 mV (schematic).

On the drawn core the return loss is -24.3, -23.5 and -26.6 dB at tt, ss_cold and ff_hot with the off-core match retuned to 91 nH and 0.30 pF (`gain` in `signoff run signoff/rfcore.toml`, extracted). The block benches of `bench/blocks.toml` run on the schematic only, and their figures (detector current and step, LNA loading by the detector, baseband gain) are in doc/design_review.rst. The bbamp block bench was rerun at the two range crossings after the rppd input coupling, and its smallest mid-bit margin for a 30 mV detector step is 401 mV with slow cold transistors and fast passives and 166 mV with fast hot transistors and slow passives, against 288 mV at tt (`signoff sim bench/blocks.toml bbamp --corner tt,ss_cold_passives_fast,ff_hot_passives_slow`, schematic). The crossings of the other blocks were run on the schematic before the core was drawn, and have not been rerun since. With all four blocks drawn, the receiver was run once at the three crossings of the ranges on a scratch configuration with the crossing corners of `bench/blocks.toml` and every block extracted (`signoff sim` of `burst` at -45 dBm, `gain_temp` and `supply_rejection`). With slow cold transistors and fast passives the decision margin (clk rise on mid-bit) is 213.5 mV, the gain varies by at most 0.70 dB, and the supply rejection is 31.9 dB (21.4 dB in the worst of 30 mismatch samples). With fast hot transistors and slow passives they are 91.7 mV, 0.31 dB and 29.9 dB (26.2 dB). At ff, 1.08 V, 125 C the supply rejection is 29.6 dB (26.3 dB, `signoff sim signoff/moswur.toml supply_rejection --corner ff_hot --at vdd=1.08`). The burst and supply-rejection figures of these crossings were rerun after the rppd input coupling, and the gain variation, which bbamp does not touch, was not. Every burst bit was correct at each. With every clk rise 124.5 ns before mid-bit the burst was also run at ff, 1.08 V, 125 C with slow passives, the crossing where the first preamble 0 keeps least, and every bit was correct with 32.6 mV at that bit, under the 36 mV that the early-clk margin row holds at the three corners (listed in `signoff/pending`).

With no carrier the baseband difference settles to zero and the latch decides a tie. In the noiseless schematic it then gives 1s. On silicon, noise and the latch's offset will set the idle bits. The specification judges only the burst's bits, so no row covers the idle output.

What is not built or not met yet is listed in `signoff/pending`, which CI prints. It holds the 3-sigma part at ff, 1.08 V, 125 C, two figures at the crossing of fast hot transistors with slow passives at 1.08 V (the baseband's gain at 1 MHz and the first preamble 0's margin with an early clk), the CI time budget, and the two planned modes.

## Drawn core

rfcore is drawn by one Magic script (`layout/rfcore.tcl`), with every device from the kit's generators and every wire written out. A short KLayout step (`layout/res_layers.py`, shared with bbamp) adds EXTBlock over the resistor bodies and nSD on rhigh, which Magic leaves out. The cell is 268.0 by 198.3 um (53,126 um2), most of it cap_cmim plates. The bottom row holds the DC block at rf_in, the degeneration bypass and the detector's filter and tail capacitors. The top row holds the bias filter capacitors, away from the RF path, and the devices sit between them. The detector's tail and its mirror, 24 um long since the supply-rejection mend, are turned upright as two columns at the right edge.

| Group | Placement |
|---|---|
| M1 and MR | one row: dummy, M1 (five 2 um fingers), MR, dummy, in a vss tap ring |
| Rs and the replica's units | six equal rppd bars, ordered Rs5 Rs4 Rs Rs3 Rs2 Rs1 |
| divider | Rcas1 Rtop1 Rbot Rtop2 Rcas2 in one row next to MR, so both materials and all three legs share one centroid |
| detector quad | dummy, MS1 MR1 MR2 MS2, dummy, in its own tap ring over the tail capacitor, drawn so that a half turn about its centre swaps the signal and replica halves, with Ccs and Ccr on either side |
| loads | RDn1 RDp1 RDp2 RDn2 on the quad's axis, with Cfn and Cfp on either side of the tail capacitor |
| MT and MTr | side by side in the same orientation, with tap strips on both sides and between them |
| long rhigh and rppd | straight bars of at most 100 um in series, listed the same way in the schematic |

`signoff run signoff/rfcore.toml` finds no DRC error in the kit's deck and an LVS match, and its one row, the gain on the extracted core, holds at the three corners. Its planted fault (`tests/faults/quad_drain_via.patch`, a drain via one strap too high in the quad) is caught by LVS.

The receiver's planted faults are each a slip drawn consistently into a block's script and its schematic, so that LVS still matches and the row must find it. The baseband tail filter returned to vdd (`tests/faults/tail_filter_to_vdd.patch`) takes the worst mismatch sample of the supply rejection at tt to 3.0 dB. The negative latch-input bias resistor's last bar returned to vss (`tests/faults/latch_bias_to_vss.patch`) holds lat_n about 0.65 V below lat_p, so the model decides every bit a 1 and the 3-sigma part counts 8,000 errors of 16,000. One noise-bandwidth capacitor with both plates on bb1_n (`tests/faults/bandwidth_cap_shorted.patch`, in signoff/bbamp.toml) takes the baseband's bandwidth at ff_hot from 1.70 to 2.65 MHz. These three were run in patched copies with every block extracted (`signoff sim signoff/moswur.toml supply_rejection --corner tt --samples 30`, `signoff sim signoff/moswur.toml model --corner ff_hot --at vdd=1.08 --at part_offset_mv=25` and `signoff sim signoff/bbamp.toml bbamp_gain`). A 32-clk command time-out in the controller (`tests/faults/command_timeout_32clk.patch`) gives 42 failures in the logic bench, all with the tester at the slow end of its range.

The datasheet (`doc/datasheet.md`, written by `make datasheet` from the CI run under Results, the burst of `make sim` and the sweep records) collects these figures with its plots of gain against temperature, the match band, a burst at the latch input, the model's bit-error rate and the four drawn blocks.

## Drawn baseband

bbamp is drawn by `layout/bbamp.tcl` and gets the same KLayout step as rfcore. The cell is 109.0 by 348.7 um (38,006 um2), mirror-symmetric about its vertical axis with the p side on the left, so a coupling from vdd or a tail reaches both sides alike.

| Group | Placement, from the bottom |
|---|---|
| Cin_p, Cin_n | two 3 pF units a side in the bottom two rows, mirror images |
| Rin | thirty rppd bars of 90 um, p and n alternating, the n chain running down from the top so that a half turn of the array maps one chain onto the other, with vss shields above and below |
| stage 1 | dummy, M1p, M1n, M1n, M1p, dummy (two 24/2 um fingers a side), with Cbw_a and Cbw_b on either side |
| tails | one row, t1 t2 t1 t2 Mref t2 t1 t2 t1, Mref in the middle |
| stage 2 | the same ABBA with dummies, two 64/1 um fingers a side |
| RL2, RL1 | four bars each, p1 n1 n2 p2 |
| Clat_p, Clat_n | mirror images |
| Rlat | eighteen bars, p and n alternating |
| bias | Rcm, Rnb in ten bars, Rref, then Cvb, Ccm and Cnb |

`signoff run signoff/bbamp.toml` finds no DRC error and an LVS match. Its rows are the baseband's gain at 1 MHz from det to bb (at least 28.5 dB, set 1 dB under the schematic's lowest corner before the rppd input coupling raised it to 30.8 dB on the schematic and 30.7 dB extracted) and its upper -3 dB frequency (0.7 to 2.0 MHz), both on the extracted block at the three corners. The first drawing held the block's own supply rejection to 49 to 52 dB against 72 dB on the schematic, and the mended one reads 68.9, 67.1 and 70.9 dB at tt, ss_cold and ff_hot with the rppd input coupling (the bbamp block bench run once on a scratch configuration with the extracted block, design notes).

## Drawn test mux

testmux is drawn by `layout/testmux.tcl`, 8.5 by 14.5 um (122 um2). The pad strap is the right edge, the bias gate above and the baseband gate below, both against it, with the select inverters to their left. The switch gates are contacted on the far side of their rows, so vbias_f's short riser carries no select line beside it. The bias gate's nmos side is three minimum devices in series, because the two of the first sizing leaked 587 pA at ff_hot with the pad at vss and longer devices leak more (halo). `signoff run signoff/testmux.toml` finds no DRC error and an LVS match, and its row, the bias gate's off leakage at ff_hot with the pad at either rail, reads 364.8 pA (pad at vss, -226.7 pA at vdd) against 570 pA, the current that would move the LNA bias by 0.1% through its 970 kohm filter (extracted).

## Drawn latch

The latch is drawn by its own Magic script (`layout/latch.tcl`) in the same way. It holds no resistor, so it needs no KLayout step. The cell is 19.2 by 17.5 um (336 um2). The StrongARM core sits above one ptap strip and the logic row below it, so the input pair is kept away from the clock buffer and the SR latch.

| Group | Placement |
|---|---|
| input pair | one row: dummy, MIP1 MIN1 MIN2 MIP2, dummy, with the four drains in the middle so that node_p and node_n have the same neighbours, and vss shields outside both gate straps |
| regenerative pairs and precharge | mirror images about the cell's axis, with the cross-coupling twisted on the axis |
| clock | the tail in two fingers on the axis, clk_i up the axis on Metal5, the clock buffer's two stages at the two ends of the logic row |
| output buffers and SR latch | output buffers beside the tail, each under its own output, and the SR latch outside them |

The outputs are the nodes that the wiring must keep equal. In the first drawing clk_i coupled 0.075 fF more to out_n than to out_p, and with no mismatch the latch read +2.73 mV at tt and +4.30 mV at ff_hot instead of the schematic's -0.08 mV (doc/design_notes.rst). As drawn now it reads -0.08 mV at all three corners, and the project's row `latch_offset_systematic` holds it within 1 mV (`signoff sim signoff/latch.toml latch_offset --corner tt,ss_cold,ff_hot --samples 0`, extracted). It reads the same at the range crossings (slow cold transistors with fast passives, fast hot transistors with slow passives, and the latter at 1.08 V), run once outside CI on a scratch configuration with the crossing corners of `bench/blocks.toml`.

`signoff run signoff/latch.toml` finds no DRC error in the kit's deck and an LVS match, and its one row, the 3-sigma offset of 40 samples on the extracted latch at tt, is 19.4 mV against the specification's 40 mV. Its planted fault (`tests/faults/latch_input_finger.patch`, one finger of the positive input pair with its gate contact on the lat_n strap) is caught by LVS.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | analog in | gate side of the off-core L-match |
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | in | 4 MHz latch and controller clock |
| data | out | decided bit, held from one clock to the next |
| sel_bias, sel_bb | in | test pad selects from the controller |
| test_pad | analog out | filtered bias or positive baseband, high impedance in normal mode |
| rst_n | in | controller reset, active low, asynchronous |
| tst_clk, tst_din, tst_dout | in, in, out | controller's three-wire tester port |

## Test controller

A command is a start bit of 1 and three opcode bits, MSB first, sampled on the rising edges of tst_clk. tst_din changes on the falling edge, tst_clk stays high and low for at least 500 ns, and the bits of a command come at most 15.75 us apart, or the command is dropped.

| Opcode | Mode |
|---|---|
| 000 | normal |
| 001 | filtered bias to the test pad |
| 010 | positive baseband to the test pad |
| 100 | count latch ones over 32 clk |
| 101 | count latch ones over 256 clk |
| others | normal |

Counting starts 5 clk after the clk edge that first samples the last opcode bit high. When the window closes, tst_dout shows a ready 1. The tester keeps tst_clk low from the last opcode bit until it has sampled ready, because a rise just after the close can step tst_dout past ready before the tester has seen it, and that frame then ends without its stop bit. Each tst_clk rise with tst_din at 0 then moves tst_dout to the next bit, count bit 8 first, then a stop bit of 1, then 0. tst_dout changes at most 1 us after the rise, so the tester reads at 800 kHz or slower and samples in the last 100 ns before its next rise. A frame whose stop bit is 0 was cut by a reset or an abort and must be rejected. A start bit during a count or a read-out aborts it and begins the next command.

## Test pad

The test pad shows vbias_f through its 0.8 Mohm filter or bb_p behind its 30 kohm loads and a transmission gate, so each mode states the tester load under which the reading is true within 1%. Figures are from the `testpad` rows of the CI run named under Results, with every block extracted, a receiver behind the mux and its twin in normal mode as the reference. The bias mode stops the receiver for a time: the tester's load takes most of vbias_f's charge when the mode starts, so M1 is off until the divider has charged both.

| Mode (opcode) | Stated tester load | Reading at the pad (tt, ss_cold, ff_hot) |
|---|---|---|
| normal (000) | any; the pad is open | vbias_f and bb_p move by at most 0.03% and 0.11% with the pad held at either rail |
| filtered bias (001) | source-measure unit forcing 0 A, or a meter on its 10 Gohm range, on 1 m of coax (1 Gohm and 100 pF, from 0 V), read at least 2 ms after the command | -0.11, -0.16, -0.04%. The receiver decides no valid bit until M1 is back within 1% of its current, 0.67, 1.18 and 0.34 ms after the command (row: at most 1.5 ms); M1 is within 0.54% when the pad is read, and back within 0.05% 100 us after the mode ends |
| positive baseband (010) | high-impedance active probe or load-board buffer, at least 10 Mohm and at most 1 pF | level -0.28, -0.33, -0.22%; bit step +0.21, -0.58, +0.31%; burst decided without error |

A common 1 Mohm active probe read the baseband about 2.4% low with the earlier 26 kohm loads, because it divides bb_p's own load, and 1% needed about 3 Mohm at the tip. With 30 kohm it reads lower still, by the same division, and that probe was not rerun.

## Model

A real-number SystemVerilog model (`model/moswur_model.sv`) follows the signal chain: the incident amplitude times the LNA gain at the run's temperature, the detector law with its output pole, the 30 kHz input coupling, stage 1 and its pole, stage 2's limiting curve and pole, the 30 kHz latch coupling, and a latch that decides on each clk rise against its threshold and noise. The real `rtl/test_controller.sv` sits behind it, and the test pad shows the filtered bias or the baseband. Every coefficient comes from a parameter file that the model bench writes from block simulations at the same corner, so the model follows the circuit, extracted rfcore included.

The model bench (`model` in signoff/moswur.toml, `scripts/model_bench.py`) simulates rfcore, bbamp and the latch through signoff's corner header and netlist. It takes the gain at seven temperatures, the detector output at five carrier levels (-55 to -35 dBm), the baseband gain and corners from one AC run, stage 2's limiting curve from a 1 MHz sine of rising amplitude, and `.noise` at the detector output and at bb1. It then compares the model with a transistor transient of rfcore and bbamp at -45 dBm on bb1 (the first stage's output, which is linear there) at the mid-bits of the first four preamble bits, and counts ones over 256 clk with 0xA5 repeated through the model's controller. Last, it counts the bit errors of a part whose latch sits at a 3-sigma offset, 1,000 bursts of 0xA55A after a 12-bit preamble for each sign at -46 dBm, 1 dB under the input level. The part takes 26 mV at the three corners, the largest 3-sigma bound of 40 samples of the extracted latch at any of them (25.6 mV at ff_hot), and 25 mV at ff, 1.08 V, 125 C (24.7 mV there). Both rows allow 16 errors of 16,000, a bit-error rate of 1e-3.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model against transistors at bb1, worst of the first four bits | 1.5 dB | 0.372 dB | 0.616 dB | 0.233 dB |
| ones of 256 on the model at -45 dBm | 104 to 152 | 128 | 126 | 128 |
| bit errors of 16,000 at -46 dBm, latch at 26 mV (25 mV at ff, 1.08 V, 125 C) | 16 | 0 | 0 | 0 (102 at 1.08 V) |

(The model bench in the `.ci/run` named under Results, every block extracted.) The model's noise is a seeded estimate from `.noise` at bb1, weighted by the latch coupling's high-pass, and the latch adds its own kT/C on 10 fF a side (DR-28). Neither is a periodic noise analysis, which ngspice does not have. The bb1 noise is 1.62, 1.43 and 1.54 mV rms at tt, ss_cold and ff_hot and 1.20 mV at ff, 1.08 V, 125 C (same runs), against 2.5, 2.2, 2.5 and 1.95 mV before the baseband's dominant pole, and most of it comes from the detector output, where its density is flat from about 300 kHz up and rises as flicker noise below. The model stands for it with a first-order process whose rms is the weighted total and whose corner follows from the density at 1 MHz. That corner reads about 1.8 MHz, above the 1.3 MHz pole at tt, because the pole has already lowered the density at 1 MHz. The decisions that the sweep counts are 1 us apart, so what sets their errors is the rms at each decision, which the fit keeps, and not the correlation from one to the next.

`make sweep` runs the model from -60 to -40 dBm in 1 dB steps with 0xA55A after a 12-bit preamble, 1,000 bursts a step, each from rest, with fixed seeds. It does so at tt, ss_cold, ff_hot and hot_low (ff_hot at 1.08 V), three times each: with no latch offset, and with the latch at the two 3-sigma bounds of 40 mismatch samples of the extracted latch at that condition (`make latch-offsets`). It writes the bit-error rate and the sensitivity at a rate of 1e-3 to `runs/sweep_CONDITION.md`, `runs/sweep_CONDITION_offset_low.md` and `runs/sweep_CONDITION_offset_high.md`. With the model-bench and latch-offset runs that it needs, `make -j8 sweep` takes about 10 minutes on 8 cores, so CI does not run it.

| Condition | No latch offset | Low 3-sigma bound | High 3-sigma bound |
|---|---|---|---|
| tt | -52.6 dBm | -50.9 dBm (-19.0 mV) | -51.2 dBm (+20.4 mV) |
| ss_cold | -52.3 dBm | -50.5 dBm (-14.8 mV) | -51.1 dBm (+16.1 mV) |
| ff_hot | -50.4 dBm | -47.9 dBm (-24.2 mV) | -48.2 dBm (+25.6 mV) |
| hot_low | -48.9 dBm | -45.4 dBm (-23.3 mV) | -45.8 dBm (+24.7 mV) |

(Sensitivity at a bit-error rate of 1e-3, model, `runs/`, with every block extracted, `make -j8 sweep` in 10 minutes on 8 cores and 71 minutes of CPU.) A part at the 3-sigma offset reaches 1e-3 only at -45.4 dBm at the hot, low-supply end of the ranges, so the specification's input level holds there with 0.4 dB to spare, and the project's row at -46 dBm is missed (`signoff/pending`). Before the supply-rejection mend the same part reached -46.5 dBm there, and before the rppd input coupling -45.0 dBm. The larger detector pair that the mend needed cost the detector gate 1.3 dB of swing, and the detector step falls with its square (design notes). With rfcore from its schematic and the other blocks extracted the part counts no error at -46 dBm there, because the drawn core reads about half the schematic's detector conversion at that crossing, which is the next thing to trace.

`make tester MODE=count PIN=-45` sends the count command on the model's tester port and expects 104 to 152 ones of 256. MODE can also be count32, normal, bias or baseband.

## Controller flow

`make flow` (`flow/run.sh`) runs `rtl/test_controller.sv` through the stock OpenROAD flow for ihp-sg13g2 at 4 MHz and then times the routed block one Liberty corner at a time with a 5% derate. The SDC gives data a minimum input delay of 0, so the flow's hold repair covers the race between the latch and the first flop at any corner pairing (DR-27). tst_clk, tst_din and rst_n enter through synchronisers and are false paths.

| Figure | Limit | Value |
|---|---|---|
| routing violations | 0 | 0 |
| worst setup slack (slow, fast) | 0 ns | 124.06 ns (124.06, 124.61) |
| worst hold slack (slow, fast) | 0 ns | 0.119 ns (0.284, 0.119) |

(`make flow`, routed with extracted parasitics, about 1.5 minutes.) The worst setup path ends at sel_bias and sel_bb, which have half a clock period to reach the pin. The worst hold path is the reset synchroniser at the fast corner.

## Files

| Path | Contents |
|---|---|
| spice/ | one block a file: lna, tcbias, detector, rfcore, bbamp, latch, testmux, moswur |
| layout/ | Magic scripts that draw rfcore, bbamp, the latch and testmux, the drawing procs they share (`draw.tcl`), and the KLayout step that adds the resistor layers Magic leaves out |
| rtl/ | test controller, its d_cosim wrapper, Icarus testbench, tst_dout reader for decks |
| bench/ | sign-off benches, the off-core match, the controller's d_cosim instance |
| bench/blocks/ | block benches for design work (`bench/blocks.toml`) |
| model/ | real-number receiver model, its testbench, its equation tests and the Verilator build that the model bench and `make sweep` share |
| flow/ | OpenROAD flow settings, SDC and the script that times the routed controller |
| scripts/burst_decide.py | decides the burst bits and reads the count frame from a burst run |
| scripts/model_bench.py, model_fit.py | the model bench and its fits |
| scripts/model_sweep.py, sweep_record.py | the three sweeps of one condition (no latch offset and the two 3-sigma bounds), and the bit-error rate and sensitivity of each |
| runs/ | recorded sweeps (generated by `make sweep`) |
| scripts/datasheet.py | writes doc/datasheet.md and its plots from the sign-off run, the datasheet benches, the burst of make sim and the sweep records |
| bench/datasheet/ | datasheet benches: gain against temperature with the divider bias and with the gate held at 27 C, gain and s11 from 800 to 940 MHz (bench/datasheet.toml) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, and the generated datasheet with its plots |
| tests/ | tests of the measurements (tests/cases/ holds our own inputs) |

## Running

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, KLayout with its Python module, netgen, Python 3, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD with its flow scripts under `$FLOW_HOME` and Yosys, and `signoff`, the sign-off command. `make datasheet` also needs matplotlib, which `.ci/run` installs from `requirements.txt` when it is missing. Only a `signoff run` that ends in SIGNOFF PASS is signed off. signoff/rfcore.toml, bbamp.toml, latch.toml and testmux.toml end in SIGNOFF PASS. signoff/moswur.toml ends in SIGNOFF OPEN on one row in `signoff/pending`, the 3-sigma part's errors at ff, 1.08 V, 125 C (102 of 16,000 against 16). The list's other entries are the two crossing figures, which no CI row judges, the CI time budget, and the planned modes.

On a fresh machine, this draws the core and decides the -45 dBm burst at tt and 1.2 V, and prints each decided bit against the sent one with its margin (`CORNER=ss_cold` or `CORNER=ff_hot` runs another corner at its own supply):

    make sim PIN=-45

signoff then prints a `row ... met` line for every row of the burst bench whose figure the run prints, also for rows whose own conditions are other ones. Of those lines, the run measures only the rows at -45 dBm with no ripple and the clk on mid-bit at that corner (at tt: `receive`, `receive_typical`, `supply_current`, `tester_count_burst` and `decision_margin`). The early-clk, ripple, -51 dBm and 1.08 V rows are measured by `signoff run`.

This installs what CI needs and passes the tests, which end in `signoff run` on each configuration in signoff/:

    .ci/run

`make layout pex` draws the four blocks into build/layout/ and writes their capacitance-only extractions to build/extracted/. `make test` is the test command that `.ci/run` calls. `make corners` runs the main benches at the three corners, and `make mc` the fixed-seed mismatch runs of the short benches. `make datasheet` writes doc/datasheet.md and doc/datasheet_*.png. It takes the whole `signoff run signoff/moswur.toml` in build/signoff/moswur (after `make test`), the burst of `make sim PIN=-45` and the records in runs/, and runs whichever is missing, which from a clean clone takes about two hours on two cores by the CPU time of the CI run under Results.
