# MOSWUR

MOSWUR is an 868 MHz on-off-keyed wake-up receiver macro for an SG13G2 microcontroller. It recovers a 1 Mb/s wake pattern at -45 dBm from a 50 ohm antenna port while the core sleeps, on a 1.08 to 1.32 V supply shared with the core. Every device is sg13_lv, and the circuit is hand-written SPICE on the IHP SG13G2 PDK. The RF core (LNA, its bias and the detector) and the latch are drawn in Magic from the kit's generators, and the receiver's sign-off rows run on their extracted netlists.

The antenna feeds an off-core L-match and a cascode common-source LNA. Its gate bias comes from a divider of rhigh and rppd that runs from vdd to a diode-connected replica of M1, so the gate tracks M1's threshold and rises with temperature by what holds gm, and the gain stays flat from -40 to 125 C. A pseudo-differential square-law detector with a matched replica branch turns the carrier into a differential envelope, and supply ripple reaches both branches alike. A two-stage AC-coupled baseband amplifier, whose bias reference is rhigh against rppd loads so that its gain rises with temperature, drives a StrongARM latch clocked at 4 MHz, and the bit is the latch sample nearest mid-bit. A small SystemVerilog test controller on a three-wire tester port selects what the test pad shows and counts latch ones.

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
 det_p/n ─ 30 kHz ─ stage 1 ─ bb1_p/n ─ stage 2 ─ bb_p/n ─ 30 kHz ─ lat_p/n
 lat_p/n ─ latch (drawn: clock buffer, StrongARM, NAND SR latch) ─ data
 vbias_f, bb_p ─ testmux (two transmission gates) ─ test_pad
 data, tst_clk, tst_din ─ test controller (RTL) ─ sel_bias, sel_bb, tst_dout
```

## Results

Every figure of the sign-off benches below comes from `signoff run signoff/moswur.toml` inside the `.ci/run` of 2026-12-24 on a clean clone, with rfcore and the latch extracted (capacitance only) and bbamp, testmux and the kit cells simulated from their schematics with junction areas. signoff's table labels these rows "met on the schematic" because bbamp and testmux are not drawn. The model, logic, flow and test-pad rows of that run are in their own sections below.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| burst bit errors at -45 dBm | 0 | 0 | 0 | 0 |
| burst bit errors at -42 dBm, 100 mV 20 MHz ripple, both worst phases | 0 | 0 | 0 | |
| burst bit errors at -51 dBm (stretch) | 0 | 0 | | |
| decision margin at -45 dBm | at least 36 mV | 125.0 mV | 76.4 mV | 91.0 mV |
| decision margin at ff, 1.08 V, 125 C | at least 36 mV | | | 45.7 mV |
| supply current at -45 dBm | 500 uA | 282.3 uA | | |
| ones counted over 0xA5 | 12 to 20 | 16 | | |
| ones read by a tester polling at 71 kHz, 500 kHz, 909 kHz | 16 | 16, 16, 16 | | |
| gain, port to detector gate | 18 dB | 24.7 dB | 22.9 dB | 25.6 dB |
| gain variation, -40 to 125 C, worst supply | 1.5 dB (stretch 0.8) | | | 0.68 dB at 1.32 V (0.21 dB at best) |
| supply rejection at 1 MHz | 20 dB | 32.9 dB | 34.1 dB | 29.7 dB |
| supply rejection, worst of 30 mismatch samples | 20 dB | 21.6 dB | | |
| latch offset, 3 sigma of 40 samples | 40 mV | 20.4 mV | | |
| latch offset with no mismatch (own row) | 1 mV | -0.08 mV | -0.08 mV | -0.08 mV |

The thinnest margin is the supply rejection in the worst mismatch sample, 1.6 dB above the limit. The wider stage-2 pair of the hot-margin mend cost about 2.4 dB there (23.1 dB against 25.5 dB on the schematic before it, `signoff sim signoff/moswur.toml supply_rejection --samples 30`). The same 30 samples run at ss_cold, which the specification does not ask for, reach 15.5 dB (`signoff sim ... supply_rejection --corner tt,ss_cold,ff_hot`, extracted rfcore), so this is the first figure to improve. In the last `.ci/run` on a clean clone (2026-12-24, the same figures) the tt -45 dBm burst took 370 s of ngspice analysis, and the whole run took 18 min 27 s of wall time on 8 cores and 106.9 min of CPU time (user and system), of which the receiver's `signoff run` took 14.6 min for its rows and 2.7 min for its four planted faults. The run before it, with only the layout rule of the Makefile different, took 21 min 1 s and 123.7 min, so the CPU time varies by about 15% from run to run. The run before the latch was drawn took 32 min 15 s and 161 min. The latch offset's bisection (doc/design_notes.rst) took about 37 min of CPU out of the 40-sample row, and `make sim` now runs beside the tests.

The decision margin is the smallest latch-input difference on the correct side at the decision edges. Its limit of 36 mV covers the latch's 3-sigma offset at ff, 1.08 V, 125 C (24.7 mV from 40 samples, `signoff sim signoff/moswur.toml latch_offset --corner ff_hot --at vdd=1.08 --samples 40`, extracted latch, against 25.2 mV on the schematic with the ramp bench before it) and the 10 mV that the ripple cost there. The transient has no noise, so noise is not in that budget. The detector's weak-inversion law and the baseband gm fall with temperature, so the baseband reference is rhigh against rppd loads and its current rises from 3.4 uA at ss_cold to 9.0 uA at ff, 1.08 V, 125 C. Before that change the margin at the crossing was 21.0 mV (schematic).

On the drawn core the return loss is -24.3, -23.5 and -26.6 dB at tt, ss_cold and ff_hot with the off-core match retuned to 91 nH and 0.30 pF (`gain` in `signoff run signoff/rfcore.toml`, extracted). The block benches of `bench/blocks.toml` run on the schematic only, and their figures (detector current and step, LNA loading by the detector, baseband gain) are in doc/design_review.rst. The range crossings were run on the schematic before the core was drawn and the baseband changed, and have not been rerun since.

With no carrier the baseband difference settles to zero and the latch decides a tie. In the noiseless schematic it then gives 1s. On silicon, noise and the latch's offset will set the idle bits. The specification judges only the burst's bits, so no row covers the idle output.

What is not built or not met yet is listed in `signoff/pending`, which CI prints. It holds the detector gate ripple row, which signoff cannot yet probe on the extracted core through moswur.

## Drawn core

rfcore is drawn by one Magic script (`layout/rfcore.tcl`), with every device from the kit's generators and every wire written out. A short KLayout step adds EXTBlock over the resistor bodies and nSD on rhigh, which Magic leaves out. The cell is 218.8 by 173.2 um (37,896 um2), and the cap_cmim plates take about 58% of it. The bottom row holds the DC block at rf_in, the degeneration bypass and the detector's filter and tail capacitors. The top row holds the bias filter capacitors, away from the RF path, and the devices sit between them.

| Group | Placement |
|---|---|
| M1 and MR | one row: dummy, M1 (five 2 um fingers), MR, dummy, in a vss tap ring |
| Rs and the replica's units | six equal rppd bars, ordered Rs5 Rs4 Rs Rs3 Rs2 Rs1 |
| divider | Rcas1 Rtop1 Rbot Rtop2 Rcas2 in one row next to MR, so both materials and all three legs share one centroid |
| detector quad | dummy, MS1 MR1 MR2 MS2, dummy, in its own tap ring, with Ccs and Ccr mirrored about its centre |
| loads | RDn1 RDp1 RDp2 RDn2, with Cfp and Cfn on either side of the tail capacitor |
| long rhigh and rppd | straight bars of at most 100 um in series, listed the same way in the schematic |

`signoff run signoff/rfcore.toml` finds no DRC error in the kit's deck and an LVS match, and its one row, the gain on the extracted core, holds at the three corners. Its planted fault (`tests/faults/quad_drain_via.patch`, a drain via one strap too high in the quad) is caught by LVS. The receiver's own planted circuit fault (`tests/faults/tail_filter_to_vdd.patch`, the baseband tail filter returned to vdd) takes the worst mismatch sample of the supply rejection from 25.5 to -2.6 dB (`signoff sim signoff/moswur.toml supply_rejection --corner tt --samples 30` in a patched copy, schematic, before the hot-margin mend), and both faults were caught in the CI run above. Two more faults are caught in the same run. The negative latch-input bias resistor returned to vss (`tests/faults/latch_bias_to_vss.patch`) takes the model's count of 256 clk from 128 to 256 ones, because the model bench measures the standing difference at the latch pins (`signoff sim signoff/moswur.toml model --corner tt` in a patched copy, extracted rfcore). A 32-clk command time-out in the controller (`tests/faults/command_timeout_32clk.patch`) gives 42 failures in the logic bench, all with the tester at the slow end of its range.

The datasheet (`doc/datasheet.md`, written by `make datasheet` from the CI run above, the burst of `make sim` and the sweep records) collects these figures with its plots of gain against temperature, the match band, a burst at the latch input, the model's bit-error rate, the drawn core and the drawn latch.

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

The test pad shows vbias_f through its 0.8 Mohm filter or bb_p behind its 26 kohm loads and a transmission gate, so each mode states the tester load under which the reading is true within 1%. Figures are from `signoff sim signoff/moswur.toml testpad --corner tt,ss_cold,ff_hot` with rfcore and the latch extracted, a receiver behind the mux and its twin in normal mode as the reference.

| Mode (opcode) | Stated tester load | Reading at the pad (tt, ss_cold, ff_hot) |
|---|---|---|
| normal (000) | any; the pad is open | vbias_f and bb_p move by at most 0.03% and 0.09% with the pad held at either rail |
| filtered bias (001) | source-measure unit forcing 0 A, or a meter on its 10 Gohm range, on 1 m of coax (1 Gohm and 100 pF, from 0 V), read at least 2 ms after the command | -0.11, -0.16, -0.04%; M1 within 1% of its current 0.66, 1.17, 0.34 ms after the command, and back within 0.07% 100 us after the mode ends |
| positive baseband (010) | high-impedance active probe or load-board buffer, at least 10 Mohm and at most 1 pF | level -0.25, -0.27, -0.21%; bit step +0.12, -0.04, +0.47%; burst decided without error |

A common 1 Mohm active probe reads the baseband about 2.4% low, because it divides bb_p's own load, and 1% needs about 3 Mohm at the tip.

## Model

A real-number SystemVerilog model (`model/moswur_model.sv`) follows the signal chain: the incident amplitude times the LNA gain at the run's temperature, the detector law with its output pole, the 30 kHz input coupling, stage 1 and its pole, stage 2's limiting curve and pole, the 30 kHz latch coupling, and a latch that decides on each clk rise against its threshold and noise. The real `rtl/test_controller.sv` sits behind it, and the test pad shows the filtered bias or the baseband. Every coefficient comes from a parameter file that the model bench writes from block simulations at the same corner, so the model follows the circuit, extracted rfcore included.

The model bench (`model` in signoff/moswur.toml, `scripts/model_bench.py`) simulates rfcore, bbamp and the latch through signoff's corner header and netlist. It takes the gain at seven temperatures, the detector output at five carrier levels (-55 to -35 dBm), the baseband gain and corners from one AC run, stage 2's limiting curve from a 1 MHz sine of rising amplitude, and `.noise` at the detector output and at bb1. It then compares the model with a transistor transient of rfcore and bbamp at -45 dBm on bb1 (the first stage's output, which is linear there) at the mid-bits of the first four preamble bits, and counts ones over 256 clk with 0xA5 repeated through the model's controller.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model against transistors at bb1, worst of the first four bits | 1.5 dB | 0.033 dB | 0.022 dB | 0.029 dB |
| ones of 256 on the model at -45 dBm | 104 to 152 | 128 | 128 | 128 |

(The model bench in the `.ci/run` named under Results, extracted rfcore and latch, bbamp schematic.) The model's noise is a seeded estimate from `.noise` at bb1, weighted by the latch coupling's high-pass, and the latch adds its own kT/C on 10 fF a side (DR-28). Neither is a periodic noise analysis, which ngspice does not have. The bb1 noise is 2.5, 2.2 and 2.5 mV rms at tt, ss_cold and ff_hot (same runs), and by a hand estimate from the sizes most of it is the kT/C noise of the detector gates through their 22 kohm bias resistors.

`make sweep` runs the model from -60 to -40 dBm in 1 dB steps with 0xA55A after a 12-bit preamble, 1,000 bursts a step, each from rest, at tt, ss_cold and ff_hot with fixed seeds, and writes the bit-error rate and the sensitivity at a rate of 1e-3 to `runs/sweep_CORNER.md`. With the three model-bench runs that make its parameter files it took 7.5 minutes on 8 cores, so CI does not run it. The recorded sweep puts the sensitivity at a bit-error rate of 1e-3 at -50.8 dBm at tt, -51.0 dBm at ss_cold and -48.0 dBm at ff_hot (model, `runs/`), so -45 dBm has 3 dB to spare at the hot corner. No error was counted at -45 dBm in 16,000 bits at any corner.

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
| layout/ | Magic scripts that draw rfcore and the latch, and the KLayout step that adds the resistor layers Magic leaves out of rfcore |
| rtl/ | test controller, its d_cosim wrapper, Icarus testbench, tst_dout reader for decks |
| bench/ | sign-off benches, the off-core match, the controller's d_cosim instance |
| bench/blocks/ | block benches for design work (`bench/blocks.toml`) |
| model/ | real-number receiver model, its testbench and its equation tests |
| flow/ | OpenROAD flow settings, SDC and the script that times the routed controller |
| scripts/burst_decide.py | decides the burst bits and reads the count frame from a burst run |
| scripts/model_bench.py, model_fit.py | the model bench and its fits |
| scripts/sweep_record.py | bit-error rate and sensitivity of a model sweep |
| runs/ | recorded sweeps (generated by `make sweep`) |
| scripts/datasheet.py | writes doc/datasheet.md and its plots from the sign-off run, the datasheet benches, the burst of make sim and the sweep records |
| bench/datasheet/ | datasheet benches: gain against temperature with the divider bias and with the gate held at 27 C, gain and s11 from 800 to 940 MHz (bench/datasheet.toml) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, and the generated datasheet with its plots |
| tests/ | tests of the measurements (tests/cases/ holds our own inputs) |

## Running

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, KLayout with its Python module, netgen, Python 3, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD with its flow scripts under `$FLOW_HOME` and Yosys, and `signoff`, the sign-off command. `make datasheet` also needs matplotlib (`python3 -m pip install matplotlib`). Only a `signoff run` that ends in SIGNOFF PASS is signed off. Today it ends in SIGNOFF OPEN, because the one row left in `signoff/pending` is one that signoff cannot probe on the extracted core, and its own stand-in check runs in `make test`.

On a fresh machine, this draws the core and decides the -45 dBm burst at tt, at 1.2 V and (for the hot low-supply margin row) at 1.08 V, and prints each decided bit against the sent one with its margin:

    make sim PIN=-45

and this installs what CI needs and passes the tests, which end in `signoff run` on each configuration in signoff/:

    .ci/run

`make layout pex` draws rfcore and the latch into build/layout/ and writes their capacitance-only extractions to build/extracted/. `make test` is the test command that `.ci/run` calls. `make corners` runs the main benches at the three corners, and `make mc` the fixed-seed mismatch runs of the short benches. `make datasheet` writes doc/datasheet.md and doc/datasheet_*.png. It takes the whole `signoff run signoff/moswur.toml` in build/signoff/moswur (after `make test`), the burst of `make sim PIN=-45` and the records in runs/, and runs whichever is missing, which from a clean clone takes about an hour on two cores (`DATASHEET_JOBS=8` halves it).
