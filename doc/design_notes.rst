Design notes
============

Each note is a failure met during design, with its cause and the fix. Figures come from schematic runs at tt unless a note says otherwise.

LNA bias above the gm zero-TC point
-----------------------------------

The first cut followed the plan's reading that M1 at 0.15 to 0.2 V of overdrive sits above gm's zero-temperature-coefficient point. In this kit that point lies higher, near a gate of 0.70 to 0.80 V for M1's current density (a DC sweep of one lv NMOS from -40 to 125 C). We moved M1 to 3 um and a 0.8 V gate to bias it above that point, where a constant gm needs a rising gate voltage. There the current must roughly double over temperature, the 1.5 kohm load pulled the cascode into triode at ff, 1.32 V, 125 C, and the gain fell 2.5 dB over temperature at that corner (scratch sweep of the nine process and supply combinations).

Fix, first attempt: M1 is 10 um in five fingers at about 185 uA, in moderate inversion below the zero-TC point, and the rhigh-dominated divider raises the mirror current about 25% over temperature, which holds gm. This held the gain, but the absolute gate voltage fell about 50 mV from -40 to 125 C, because the replica's threshold falls, so only the boost above the replica rose with temperature (DR-11 in the design review).

Fix, adopted: about 0.2 V of source degeneration in rppd under M1, bypassed at RF by 5 pF, and five times that under the replica, which is one of M1's 2 um fingers. The degeneration drop rises with the mirror current, so the gate now rises 9 to 31 mV over temperature at tt while the gain varies 0.23 to 0.39 dB, and M1 draws 146 uA (``gain`` and ``gain_temp`` at tt, schematic).

Supply rejection of the detector
--------------------------------

The first full-chain run gave 16 dB at tt with no mismatch and 4.6 dB in the worst of 30 mismatch samples. Four paths were found one after the other with the ripple-path bench (``bench/blocks/rfcore.spice``):

* The gate-bias node vdet_f had 2.4 pF to vss, which is 66 kohm at 1 MHz, against 23 kohm of Rb. The two coupling capacitors therefore put -14 dB of vdd on both gates, and 1 to 2% of Rb or Cc mismatch made it differential. Fix: the vdet_f filter capacitor, the tail capacitor Cs and the output filter capacitors return to vdd, so at 1 MHz every detector node moves with the supply.
* The cascode gate filter had its corner at 440 kHz. Ripple on vcas_f moved M1's drain, so lna_out differed from vdd by 7.5% and the signal gate saw ripple that the replica gate did not. Fix: 1.1 Mohm and 3.7 pF (39 kHz), which brings lna_out within 0.7% of vdd.
* The tail device (1 um long, 0.18 V across it) had 16 uA/V of output conductance, so the tail current followed the supply and gm mismatch split it unequally. Fix: 3 um long and 0.37 V across it, with its mirror gate filtered.
* A cascode 0.5 um long raised the rejection a little more but cost 0.6 dB of gain flatness at ff, 1.32 V. We settled on 0.26 um.

After these the rejection is 27.4 dB at tt and 20.2 dB in the worst mismatch sample (``signoff sim signoff/moswur.toml supply_rejection --corner tt``, schematic). The margin in the mismatch row is thin and is the first thing to recheck at the corners.

Bench parameters
----------------

``signoff`` refuses a deck that does not use a row's parameter literally as ``{pin_dbm}`` or ``{ripple_vpp}``. The burst deck first used them inside another ``.param`` and was refused. They now appear directly in the RF source and the ripple source.

Supply rejection of the baseband bias
-------------------------------------

With the detector fixed, the worst of 30 mismatch samples still gave 17.0 dB against the 20 dB limit. The baseband's reference current is (vdd - Vgs) / R, which moves 1.7 times as fast as vdd, and both tails mirrored it. Supply ripple therefore moved both tail currents, and the load and pair mismatch turned the common-mode swing into a difference at bb1 that stage 2 amplified. Fix: the tail mirrors take their gate through 3.2 Mohm of rhigh with 5 pF to vss, a 10 kHz pole that cuts 1 MHz ripple by 40 dB. The worst sample rose to 21.7 dB (``supply_rejection --samples 30`` at tt, schematic).

The remaining path was the detector's tail. Its reference filter had its corner at 80 kHz, and the 3 um tail device let the tail's ripple move the tail current, which the pair's mismatch split unequally. A 10 kHz reference filter (3.2 Mohm, 5 pF) and a 6 um tail and mirror raised the worst sample to 25.5 dB, and the 3 mV signal-branch offset case at ss_cold from 23.5 to 25.7 dB (``detector_offset``). The detector outputs still move 0.9 of the supply ripple, so this margin is the first to recheck after layout.

Burst run time and integration method
-------------------------------------

The burst carries 868 MHz for 8 us of the 16 us burst. At reltol 1e-4 with gear, a 4.5 us probe with 1 us of carrier took 79,000 steps, so the whole deck would take about 20 minutes. Gear at reltol 1e-3 was three times faster but damped the carrier and lost 15% of the detector step (13.1 mV against 15.6 mV). Trapezoidal integration at 1e-3 came within 2% (15.4 mV) in a third of the steps. Its damped form (xmu = 0.4) halved the step and was dropped. Plain trapezoidal at 1e-3 stopped with "timestep too small" at the same clock fall (11.125 us) with and without a larger iteration limit. Gear with a 60 ps step limit stopped at 16 us on the bench supply. Fix: trapezoidal at reltol 1e-3 with rshunt of 1e12 ohm, and a 50 ohm source resistance in front of the clock buffer. All six burst runs of the sign-off then finished, the tt run in 230 s.

After the detector's tail was changed, the tt burst of the first CI run on a clean clone stopped again with "timestep too small" at the clock fall at 11.125 us, where the carrier is off and the step is long (``.ci/run``, 142 s of analysis before the stop). The cause is the one found in the latch offset bench: one step spanned the switching of the clock buffer and the latch. Fix: the burst deck draws each 1 ns clock edge in ten PWL segments, so every segment end is a breakpoint. All nine burst runs of ``signoff sim signoff/moswur.toml burst`` at tt, ss_cold and ff_hot then finished with no bit error, the tt -45 dBm run in 304 s of analysis with the nine runs sharing eight cores (163,000 accepted and 37,600 rejected points, against 155,000 and 39,500 with the pulse clock).

Supply current lost after linearize
-----------------------------------

The first burst runs printed no supply current, because ``linearize`` makes a new plot and the vector computed from the measure stayed in the old one. The current is now printed before ``linearize``.

Latch offset bench stopped at the clock edge
--------------------------------------------

The first mismatch run of ``latch_offset`` ended in "timestep too small" in 17 of 40 samples, always at a clock edge and first at a node inside the clock buffer. The likely cause is that one time step spanned the whole 1 ns switching of the buffer and the StrongARM. This was not traced step by step. Fix: the bench draws each 1 ns clock edge in ten PWL segments, so every segment end is a breakpoint and no step spans the switching, and the known offsets now sit at the latch pins behind the real coupling network (2 pF cmim, 2.65 Mohm rhigh, 20.6 kohm rppd source). All 40 samples then finished, and the 3-sigma offset is 21.4 mV against the 40 mV limit (``signoff sim signoff/moswur.toml latch_offset --corner tt --samples 40``, schematic).

Latch offset bench run time
---------------------------

The ramp bench took 70 s of analysis a sample, so the 40 samples of the offset row took 39.5 minutes of CPU, a quarter of CI's budget, and the drawn latch's own configuration repeats the row. The ramp stepped 1 mV a clock over 160 mV up and down, about 340 clock periods of some 200 time points each, to find two flips. Fix: a bisection on a DC drive at the DC side of the same coupling network. Each trial starts from its own operating point, so the coupling holds the drive exactly, and the latch decides once on one clock rise. A single decision leaves out the kickback of earlier ones, which is small here, because the ramp's up and down flips differed by only 0.3 mV (its ``hysteresis_mv`` in sample 1). Two trials check that the ends of the 160 mV range decide 0 and 1, and ten halvings leave 0.16 mV. A sample now takes 2.9 s of CPU. The 40 samples agree with the ramp's within 1.2 mV each, about the ramp's 1 mV step, and the 3-sigma offset reads 22.0 mV against the ramp's 21.4 mV (``signoff sim signoff/moswur.toml latch_offset --corner tt --schematic --samples 40`` before and after, schematic, the new run without the latch's wire estimates). The four known-answer cases now run in 4 s (``make latch-tests``).

Planted read-out fault gave no value
------------------------------------

The first planted read-out fault (the read-out stepping on every clk) was not caught: the tester bench found no ready, the frame reader printed its reason as an ``Error:`` line, and a run that prints an error gives no value, so no row went from pass to fail (``signoff run signoff/moswur.toml --only faults``). Fix: the frame reader keeps its first reason and prints it once at the end, after ``Error:`` by default or after ``frame:`` where the deck prints the frame's state as the figure ``frame_ok``. The tester bench does so, and its row ``tester_frame_500khz`` then reads 0 under the fault (``signoff sim`` in a patched copy).

Controller test gaps
--------------------

Three gaps in the controller's testbench were found while it was extended for the tester-paced read-out. An undefined opcode decoded as a count went unseen, because the mode check looked only at sel_bias and sel_bb, which are 0 both in normal mode and while counting. The bench now also requires tst_dout to stay at 0 for 300 clk after 011, 110 and 111. A guard of one clk after the window closes also passed the first polling test, so a 667 kHz polling case now puts a rise 50 ns before the close. A failed ``.meas`` with no preset value left its name undefined in the deck reader, which then printed an unexpected error, so the reader presets every measured value.

Drawn core: generator placement
-------------------------------

Two capacitors were missing from the first GDS of ``layout/rfcore.tcl``. Identical generator cells made at one box fail with "Can't place a cell on an exact copy of itself", so Csrc and Ctf were never placed. Fix: each ``magic::gencell`` call is made at the device's final position.

Drawn core: rule errors from the generators
-------------------------------------------

Magic's full rule check on the first placement found four groups of errors, all from generator cells as drawn. The 5 um fingers of MT and MTr brought the gate strap within 0.105 um of the Metal2 source and drain strips (150 M2.b), mended with ``viasrc 90 viadrn 90`` on those two devices. The 0.5 um resistor pads and the single-finger gate pads were under the 0.144 um2 Metal2 area (119 M2.d), mended with Metal2 landing patches in the top cell. A thin Metal1 wire between two adjacent bar pads left 0.11 um notches at the Rb ends (M1.b), mended with one Metal1 block over both pads. MT, MTr and MSr sat more than 20 um from a substrate tap (LU.b, MSr only in the kit's KLayout deck), mended with tap strips beside them.

Drawn core: EXTBlock spacing
----------------------------

The first ``signoff run signoff/rfcore.toml --only drc,lvs`` gave 27 EXTB.b errors. EXTBlock, made by growing each bar's PolyRes by 0.18 um, left shapes 0.12 um apart between the bars of an array. Fix: the KLayout step (``layout/res_layers.py``, then named for rfcore) merges the grown shapes with a 0.2 um closing.

Drawn core: match detuned by extraction
---------------------------------------

On the extracted core the return loss fell from -24.6 dB to -7.2 dB at tt and the gain by about 1.9 dB (``signoff run signoff/rfcore.toml``). The plan expected about 31 fF from the DC block's bottom plate, but the gate node alone carries 41 fF and rf_in another 13.5 fF. Fix: the off-core match is retuned on the extracted core at tt from 90 nH and 0.35 pF to 91 nH (an E24 value) and 0.30 pF, which gives -24.3 dB at tt, -23.5 dB at ss_cold and -26.6 dB at ff_hot (extracted). 92 nH reached -34 dB at tt, but 91 nH leaves more room for the capacitor's tolerance (0.29 pF gives -14.2 dB and 0.31 pF -22.6 dB).

Drawn core: interleaved divider
-------------------------------

The first drawing kept Rcas, Rtop and Rbot as three devices side by side, because each extra pair of bar ends adds contact resistance (about 70 ohm on a 1 um rppd bar and 320 ohm on a 0.5 um rhigh bar, from one-resistor runs of the kit model). That left the divider segments not interleaved. Fix: Rcas as two 1 um rppd units, Rtop as two 2 um rhigh units and Rbot as one rppd unit, placed Rcas1 Rtop1 Rbot Rtop2 Rcas2 so that both materials and all three legs share one centroid. The schematic lists the same units, so the kit model carries the same contact resistance. The divider total rose from 14.2 to 14.6 kohm, the gain at tt fell 0.1 dB and the worst gain variation improved from 0.725 to 0.677 dB (extracted, nine process and supply combinations). netgen merges series resistors before comparing, so LVS cannot see the split. The extracted netlist was read to check that each unit sits between its own nets.

Probes into the drawn core through moswur
-----------------------------------------

With rfcore extracted, ``signoff`` maps a probe into the core where rfcore is instantiated in the deck itself (``v(xrf.xdet.gate_s)`` becomes ``v(xrf.xdet_gate_s)``), but leaves a probe through moswur (``v(xrx.xrf.xdet.gate_s)``) as written, and ngspice rejects it. The supply-rejection deck printed the detector gate ripple that way and gave no value at all. Fix: the rejection figures and the gate ripple are now two decks on one shared supply setup (``bench/supply_ac.spice``), so the rejection rows are judged on the extracted core. The gate ripple row stays pending as a fault of the tool, with the same bench on the schematic standing in (``make ripple-schematic``).

Decision margin hot, rhigh reference alone
------------------------------------------

With both baseband reference resistors in rhigh and nothing else changed, the burst's decision margin at ff, 1.08 V, 125 C rose only from 21.0 to 30.8 mV, below the 34.4 mV that the latch offset and ripple residue there need (burst in a scratch configuration at that crossing, schematic). The pairs are in moderate inversion there (gm/Id of 13.6 and 14.8 per volt), so each stage's gain grows only about as the square root of its current. Scaling the reference for 1.25 times the current lost stage-1 gain at ff_hot (14.6 to 12.1 dB, bbamp block bench), because with an rhigh reference the headroom binds hot, not at ss_cold. A stage-1 pair twice as wide gained only 0.5 dB, because its gate divides the signal against the 2 pF input coupling. Fix: stage 2, which has no coupling capacitor in front of it, gets a 32/1 pair and 26 kohm loads, which gave 43.3 mV at the crossing (schematic) and 46.2 mV with the extracted core (``.ci/run``).

make sim at no ripple
---------------------

``make sim PIN=-45`` stopped before printing any decided bit on a fresh clone, because ``signoff sim`` judged the two ripple-phase rows in a run without ripple, where the decider printed no per-phase figure (DR-34). Fix: with no ripple every phase is the same, so the decider prints both per-phase figures equal to the one burst's errors, and a ripple run without its second-phase burst fails. The target prints every decided bit first and then returns the worse status of signoff and the decider. After the core was drawn, the first CI run stopped at the same target because it did not build the layout, so ``sim`` now depends on ``layout``.

Model: parameter file in two simulators
---------------------------------------

The first parameter reader used a ``case`` on a string and ``$sscanf`` into wide vectors. Icarus compared the string case items with a zero-width value and matched nothing, read ``"\r"`` in a string literal as the letter r (so ``noise_bb1_rms`` split into two words), and Verilator's ``$sscanf`` stopped at the leading zero bytes of a right-aligned vector. Fix: lines are read into ``string`` variables and split by our own loop on whitespace codes, a number is checked character by character before ``atoreal``, and the names are compared with ``==``. Both simulators now read the same file and refuse the same four broken ones (``tests/test_model.py``).

Model: bb1 noise and the latch coupling
---------------------------------------

``.noise`` from 1 kHz to 1 GHz gave 2.53 mV rms at bb1 at tt, and the density at 1 MHz of 0.92 uV per root hertz mostly comes from the detector gate bias resistors, whose 22 kohm and the 310 fF at each gate leave about 50 uV of kT/C noise per gate inside the baseband band, amplified by the detector's gm RD of about 7.7 (hand estimate from the sizes, agreeing with the 491 uV at the detector output). A first-order process with that total and that density has a 4.9 MHz corner. The part below the latch coupling never reaches a decision, so the model now weights the spectrum by that coupling's high-pass before fitting the process, which gives 2.51 mV (model bench at tt, extracted rfcore).

Test pad: bias mode into a low tester load
------------------------------------------

vbias_f reaches the pad through about 0.8 Mohm of filter resistance, so the 100 kohm pad load of the burst deck read 73 mV instead of 0.79 V and M1's current fell to a few nA (DR-32). No switch size can fix a source impedance of that order. Fix: the bias mode states its load, a source-measure unit forcing 0 A or a meter on its 10 Gohm range on 1 m of coax (1 Gohm and 100 pF, starting from 0 V), read 2 ms after the command. The burst deck keeps its 100 kohm load because the pad is in normal mode there.

Test pad: baseband through an active probe
------------------------------------------

A 10 Mohm, 5 pF passive probe read the bit steps 1.27% low at tt and 2.53% at ff_hot, and a common 1 Mohm, 1 pF active probe read the level 2.36, 2.65 and 2.06% low at tt, ss_cold and ff_hot (``testpad`` bench, extracted rfcore). The first miss is the probe's capacitance, the second its resistance against bb_p's 26 kohm stage-2 load, with up to 6.4 kohm of mux resistance at the bottom of the swing at ss_cold. 1% needs about 3 Mohm at the tip, so the baseband mode states a high-impedance active probe or load-board buffer of 10 Mohm and 1 pF. A buffer on the macro would change the architecture and was not added.

Test pad: M1 through moswur
---------------------------

The device probe of M1 does not map into the extracted core through moswur, and M1 read as a supply difference appeared not to recover after bias mode (+1.7% at tt), while the schematic's direct probe had it back within 0.001%. Fix: the deck places one receiver's blocks itself and reads M1 on the labelled degeneration node, and the schematic and extracted runs then agree to 0.001 uA.

Test pad: select inverters under trapezoidal integration
--------------------------------------------------------

With the burst deck's trapezoidal integration at reltol 1e-3, the mux's select inverters drew about 0.5 uA for over 1 ms after a bias-mode pulse, which read as M1 not recovering. With gear at 1e-4 they draw 0.0002 uA. Fix: the bias run of the test-pad deck uses gear at 1e-4, since no carrier runs there.

Model fault not caught
----------------------

The first whole run with the planted latch bias fault failed the faults check. The model testbench stopped with a fatal error when the count left 104 to 152, so the model bench gave no value, and no row went from met to missed. Fix: only `make tester` stops on a count out of range, and the model bench prints the count for its row to judge. With the patch the count is 256 (``signoff sim signoff/moswur.toml model --corner tt`` in a patched copy).

Datasheet: values lost between analyses
---------------------------------------

The datasheet's temperature deck took vbias_f after ``op`` and echoed it after ``ac``, but ``ac`` opens a new plot and every echo failed with "no such variable". Fix: the value is copied into a shell variable before ``ac``. Its frequency deck wrote only a file and signoff reported no printed figure, so it now measures the gain and s11 at 868 MHz, which also cross-check the gain bench. The layout plot grew to 524 kB when matplotlib resampled KLayout's hatching, and placing the pixels unscaled brought it to 51 kB.

Drawn latch: rule errors on narrow devices
------------------------------------------

The first drawing of ``layout/latch.tcl`` met four rule groups in the kit's deck, all on the small logic devices. On single-finger devices up to 0.5 um wide the generator's gate Via1 and Metal2 pad sit 0.12 um from the drain's (M2.b, V1.b), so those devices are drawn with ``viagate 0`` and Metal1 runs from the gate pad to a via stack clear of the strips. The drain strips of the 0.3 um devices hold only 0.063 um2 of Metal1 (M1.d) and are grown 0.1 um into the gap between the logic rows. A source bar came 0.165 um from a gate pad (M1.b) and now keeps to the strip's height, and every Via2 at the end of a 0.2 um Metal3 track gets a 0.3 um pad (M3.c1). With ``topc`` or ``botc`` off, the generator puts its bounding box, not its channel, at the box, so the script places each device on the midpoint of its D and S labels. With both contacts off there is no G label, so gates are joined by poly bridges in the top cell.

Drawn latch: systematic offset from the wiring
----------------------------------------------

With no mismatch the first drawing read +2.73, +1.48 and +4.30 mV at tt, ss_cold and ff_hot, against -0.08 mV for the schematic (``signoff sim signoff/latch.toml latch_offset --corner tt --samples 0``, extracted). Adding to the extracted netlist the mirror-image difference of every coupling capacitor brought tt back to -0.08 mV, so the whole offset was the wiring's imbalance. The outputs are the sensitive nodes. clk_i coupled 0.655 fF to out_n and 0.580 fF to out_p, and that 0.075 fF alone was worth 4.4 mV, because the clock edge kicks the precharged outputs just as the evaluation starts. The input crossings (lat_p to node_n 0.080 fF, lat_n to node_p 0.019 fF) added about 0.8 mV. Magic's extraction couples edges up to about 8 um apart on this kit, so a strap saw wires well beyond its neighbours.

Fix: the clock buffer moved to the ends of the logic row and the output buffers beside the tail, so the out risers drop straight onto their gates and clk_i runs along the bottom with a dummy left half. clk_i climbs the axis on Metal5 and the tail on Metal4. The cross-coupling is twisted on the axis, so each half mirrors the other, and the one crossing that cannot be mirrored sits under a vdd Metal1 shield and a vss Metal3 plate, with two small Metal1 dummies on out_p to match what out_n's crossing carries. vss shields run outside both input gate straps, and grounded Metal2 fins separate the lat_p gate pads from the node risers. The offset is now -0.08 mV at all three corners, and clk_i couples 0.146 and 0.147 fF to the two outputs (same command, extracted). The project's row ``latch_offset_systematic`` holds it within 1 mV at every corner. These dummies and shield offsets were sized from the extraction, so a change near the crossing must be rechecked with that row.

Test pad: trapezoidal integration with the drawn latch
------------------------------------------------------

The first whole run with the drawn latch stopped the test-pad bench at ss_cold with "timestep too small" at 1.50138 us (trouble with node pad_b), 1.4 ns after a clock rise and before the carrier starts (``.ci/run`` on a clean clone). A run that saved the latch nodes showed both latches regenerating there, with receiver b's input at -0.55 mV and receiver a's within 10 uV of a tie, and the same event at 1.25 us had passed. A 0.5 ns step limit and gmin of 1e-11 stopped at the same point. Gear at reltol 1e-3 and trapezoidal integration damped with xmu = 0.45 both passed (shortened bias runs at ss_cold, schematic bbamp and testmux). Fix: the bench runs its carrier on gear at 1e-3. Gear damps the carrier, but the pad and its reference receiver share the run, so the errors compare equally damped signals. At tt and ff_hot, where the trapezoidal run had finished, they moved by at most 0.04 percentage points (baseband level at ff_hot -0.21% against -0.24%), and the baseband run takes about 90 s more a corner (``signoff sim signoff/moswur.toml testpad --corner tt,ss_cold,ff_hot`` against the ``.ci/run`` before, extracted rfcore and latch).

Baseband noise bandwidth and the 3-sigma part
---------------------------------------------

The model put a part with the latch's 3-sigma offset (23.7 mV) at 302 and 415 errors of 16,000 at -46 dBm at ff, 1.08 V, 125 C, because the baseband passed its noise up to 5.6 MHz while a 1 Mb/s decision needs about 1 MHz (DR-46). The weak bits are the second bits of a run, where both 30 kHz couplings, near 50 kHz at that crossing, have drooped. The design steps below were run with the model bench script by hand on scratch copies of bbamp, with signoff's corner headers and netlists (extracted rfcore and latch), and each counted 1,000 bursts of 0xA55A a sign on the model.

* A differential capacitor across stage 1's loads alone (two 1.2 pF cmim) cut the noise at bb1 from 1.95 to 1.0 mV rms but left 119 and 188 errors, because the pole sat at 1.75 MHz at the crossing. With the pole's spread over the corners (1.8 times from ss_cold to the crossing, mostly the stage-1 pair's output resistance, which falls when hot as its drain headroom shrinks), larger capacitors put ss_cold's pole at 0.6 MHz. There the first preamble 1 still held bb1 4.8 mV above zero at the first 0's mid-bit, and the second 0 sat within 0.4 mV of zero, where the model's sample took the other sign and the agreement row failed.
* The model's band-pass fit took the stage's gain from the peak and its corners from the -3 dB points, which reads the gain about 4% low and the corners apart once they come within a decade or two. It now fits G (jf/fl) / (1 + jf/fl) / (1 + jf/fh) exactly from the complex response, and the first four bits agree within 0.3 mV.
* A 33 kohm stage-2 load lost gain at the crossing, where the pair's drains sat too close to the tail. The stage-1 input bias tap was lowered from 33 to 20 kohm instead (with the top resistor longer, so the reference current holds), which raised stage 1's drain headroom when hot from 0.17 to 0.24 V and its gain there from 4.5 to 5.25.
* A 3 pF input coupling (with 1.77 Mohm, still 30 kHz), a 24 um stage-1 pair, a 128 um stage-2 pair with 30 kohm loads and 39 kohm stage-1 loads took the last decibel.

The adopted sizes put the pole at 1.2 MHz at tt, 0.9 MHz at ss_cold and 1.6 MHz at the crossing. With a 25 mV offset, the largest 3-sigma bound of 40 samples of the extracted latch there, the crossing counts 1 and 6 errors of 16,000 at -46 dBm. The first 0 at bb1 at ss_cold is -2.0 mV on the transistors, which the model meets within 0.63 dB. The extra gain costs supply rejection: the worst of 30 mismatch samples at tt fell from 21.6 to 20.6 dB, because the dominant path is the detector's own ripple difference amplified by the baseband (DR-40).


Supply rejection in mismatch: the dominant paths
------------------------------------------------

The worst of 30 mismatch samples was 20.6, 15.2 and 19.9 dB at tt, ss_cold and ff_hot with the extracted core (DR-40). ``bench/blocks/mismatch_paths.spice`` puts one sigma of threshold or resistance into one device of each kind in turn and prints what it adds to the 1 MHz latch-input difference, scaled by the root of the number of like devices, with the root sum of squares as a one-sigma figure. On the schematic before the change the detector pair gave -33.6, -23.9 and -31.8 dB of vdd, stage 1's pair -35.4, -31.7 and -41.1 dB, the detector loads -42.6, -41.0 and -46.4 dB, and stage 2's pair, the gate-bias resistors and the stage-1 loads -53 dB or less. The one-sigma figure was 31.1, 23.2 and 31.1 dB, about 10.5, 8 and 11 dB above the worst of the 30 samples.

Both pairs turn a common-mode current into a difference. The detector's gates, tail and loads all follow vdd, so the tail node carries the whole ripple across MT, whose output conductance (7.9 uA/V at tt in the operating point) then moves the tail current. A threshold offset splits that current unequally, and the same current keeps det from following vdd (0.89 of it), which leaves ripple across the short pair's drains. Stage 1's offset does not act in stage 1 at all. It unbalances stage 2 by about 7 mV at bb1 per millivolt, and stage 2 then turns bb1's common-mode ripple into a difference. A longer tail on stage 1 or stage 2 changed nothing there, so that path is paid for with stage 1's offset.

Fix: the detector pair went from 4/0.3 to 8/0.6 um a finger and its tail and mirror from 6 to 24 um long, the detector loads from 0.5 by 26 to 1 by 52 um, and stage 1's pair from 24/1 to 48/2 um. Each pair keeps its W/L, so the currents and the gm/Id hold. The tail alone helped at ss_cold (13 dB with an ideal tail) but little at tt, and the larger pair alone the reverse, so both were needed. Twice the coupling capacitance, tried to win back the 1.3 dB of gate swing that the larger pair costs, took the rejection without mismatch at ff_hot from 26.5 to 20.3 dB, because lna_out does not follow vdd exactly and the signal gate then took more of its ripple than the replica gate took of vdd. The couplings stay at 300 fF. The one-sigma figure became 38.3, 32.6 and 39.6 dB, and the worst of 30 samples 27.9, 25.2 and 24.4 dB (``signoff sim`` of ``supply_rejection --samples 30`` on scratch copies, schematic). The gain to the detector gate fell from 24.2 to 22.9 dB at tt and from 22.4 to 21.1 dB at ss_cold (``gain``, schematic). The 3-sigma part at ff, 1.08 V, 125 C counted 0 errors of 16,000 at -46 dBm on the schematic (``model`` at that crossing with ``--schematic``).

Cascode headroom
----------------

At ff_hot M2 had 285 mV across it against a saturation voltage of 276 mV, so the -45 dBm swing at lna_out (33 mV peak) took it into triode (DR-35). The gain bench now copies M1 and M2 at the core's own terminal voltages, because the extracted core has no device names to ask, and prints each device's margin to saturation after its node's peak swing. Fix: the divider's cascode tap moved down, with Rcas from 0.65 kohm of rppd to 4.5 kohm of rhigh and Rtop from 13.6 to 9.8 kohm, so the divider's total and its material hold. M2 now keeps 278, 408 and 75 mV at tt, ss_cold and ff_hot and 100 mV at ff, 1.08 V, 125 C, and M1 keeps 23 mV at that crossing, its smallest (``gain``, schematic). The gain varies by at most 0.67 dB from -40 to 125 C over the nine combinations (``gain_temp``, schematic).

Gate ripple row on the extracted core
-------------------------------------

The gate ripple row stood pending as a fault of the tool, because signoff does not map a probe through moswur into the extracted rfcore. The ripple-path deck now places the receiver's blocks itself, as the test-pad deck does, so its probes reach the extracted core and the row runs in the sign-off. The schematic stand-in target is gone.

Test mux: bias gate leakage at ff_hot
-------------------------------------

With two nmos in series, the bias gate's off leakage with the pad at vss read 587 pA at ff_hot on the schematic, over the 570 pA at which the current through vbias_f's 970 kohm filter moves the LNA bias by 0.1% of its 0.55 V (``signoff sim signoff/testmux.toml testmux_leak --corner tt,ss_cold,ff_hot --schematic``). It is MN5's subthreshold channel current, with bias_mid at about 35 mV. Longer nmos devices leak more here because of the halo implants, so a longer stack was no fix. Fix: a third minimum nmos (MN8) in series, its gate on sel_bias, brings the leakage to 365 pA on the schematic and on the extracted block. The bias gate's on-resistance at mid-rail rose from 67 to 92 kohm at tt, from 23 to 33 kohm at ff_hot and from 1.28 to 1.47 Mohm at ss_cold (``signoff sim bench/blocks.toml testmux``). The extra 0.18 Mohm adds about 0.02% to the bias mode's reading against its 1 Gohm load. The charge at the select edges stays under 0.14 fC at every corner before and after, a few tens of microvolts on Cf. Its sign and size move with where the operating point leaves the floating series nodes (bias_mid sits near 0.21 V with the gate off at tt), so the bench's charge figures do not compare the two stacks.

Drawn test mux: baseband gate in two fingers
--------------------------------------------

The first drawing of ``layout/testmux.tcl`` split MN7 and MP7 into two fingers each. The extracted block then read 59.7 kohm for the baseband gate at mid-rail at ss_cold, against 45.9 kohm on the schematic, and 2.55 against 2.34 kohm at tt (the block bench through a scratch configuration with the layout). A schematic with the same split gave the same 59.7 kohm, so the cause was the model's narrow-width threshold shift and not the wiring. Fix: both devices are drawn as one finger as in the schematic, and the extracted block now reads the schematic's 2.34, 45.9 and 0.80 kohm at tt, ss_cold and ff_hot. The cell grew from 8.45 by 11.55 um to 8.45 by 14.45 um. The first rule check of that drawing also found NW.e at the lower ntap strip, which the NWell enclosed by 0.2 um against 0.24 um. The NWell edge now sits 0.3 um beyond the strip.

Drawn core: via stacks on resistor ends
---------------------------------------

The first check of the redrawn core for the revised detector sizes gave 6 V1.a and 8 V1.b errors and one M1.b notch (``signoff run signoff/rfcore.toml``). The new via stacks on the resistor ends started at Metal1, and their Via1 landed on the generator's own Via1 at the bar ends, which leaves merged cuts of the wrong size on the 0.5 um bars and cuts too close together on the 1 um RD bars. Fix: those stacks start at Metal2 on the generator's pad. The notch came from the shorter Rtop units, whose bottom ends now sit 0.21 um below Rbot's when the divider row is centred on one line. The ndiv jumper now ends in a Metal1 block that covers Rbot's whole end pad.

Drawn baseband: rule errors on the bar ends
-------------------------------------------

The first drawing of ``layout/bbamp.tcl`` failed LVS because the kit names the ends of a single resistor bar R1 and R2, without the index that an array's bars carry, so the script wired Rref_top and Rref_tap to stale positions. The script now asks for the unindexed names there. The kit's deck then found 92 M2.d errors on the Metal2 pads of the 0.5 um bar ends that only Metal1 reaches, one M1.b notch where the divider's tap left the joined ends of Rcm1 and Rcm2, and two V1.a errors where a via stack landed on the generator's own Via1 at the ends of Rnb. Fix: every small bar end gets a 0.44 um Metal2 square, the tap is drawn as wide as the gap between the two pads, and the stacks on Rnb start at Metal2.

Drawn baseband: supply ripple turned into a difference by the wiring
--------------------------------------------------------------------

The first extracted drawing rejected the supply at 1 MHz by 49.5, 52.1 and 48.6 dB at tt, ss_cold and ff_hot, against 72 dB for the schematic (``psrr_db`` of the block bench, run on the extracted bbamp through a scratch configuration with the layout key). The bb1 nodes carry nearly the whole supply ripple through RL1. Both stage-1 drain straps started at their lowest drain strip, above the gate of M1p1, so each crossed two M1n gates and only one M1p gate, and in_n took 0.16 fF more from bb1 than in_p. With about 50 kohm at the pair's gates and 33 dB after them, that alone was worth about -52 dB at the latch. Fix: both straps of each pair start below the lowest pair finger, in both stages, which gave 60.9, 65.5 and 58.5 dB.

The p and n bars of Rin were interleaved with both chains running from the bottom, so each chain's bars lay beside the other chain's earlier bars and the ends of the array differed. With vb_in at about -5 dB of the ripple at 1 MHz (123 kohm into 2 pF), a femtofarad of difference along a chain matters. The n chain now enters at the top bar, which makes Rin point-symmetric about its centre with the same jumpers, and vb_in leaves from the last bar of each chain along that bar to the axis. This path passed nearer the in_p line above Rin than the in_n side, and nearer the Cin_n plate below it than the Cin_p side, so vss shields on Metal3 run above and below the array. The rejection is now 67.5, 67.7 and 67.4 dB, and the gain at 1 MHz from det to bb is within 0.04 dB of the schematic's at all three corners.

3-sigma part after the supply-rejection mend
--------------------------------------------

With every block drawn and extracted, the model bench counts 104 and 180 errors of 16,000 at -46 dBm for a part with a 25 mV latch offset at ff, 1.08 V, 125 C, against 1 and 6 before the supply-rejection mend, and ``make sweep`` puts that part's bit-error rate of 1e-3 at -45.0 and -45.4 dBm there. The gain to the detector gate fell from 23.8 to 22.0 dB at that crossing, about 1.3 dB from the larger detector pair's gate capacitance against the 300 fF couplings and the rest from the lower cascode tap, and the detector step falls with the square of it. The other three conditions keep 0 errors (``model`` in ``make sweep``, every block extracted).

Three things were run at that crossing with the same netlists but rfcore from its schematic: the circuit as drawn, 0.45 pF couplings, and 58 um detector loads. All three counted 0 errors, and the model bench read a detector conversion of 16.2 V/V2 against 7.9 V/V2 on the drawn core, while the gate gain was about the same (21.7 against 22.0 dB). The drawn core therefore loses about half of the schematic's conversion, and that, not the gate swing alone, is where the next mend lies. This was found after the drawing and has not been traced to a net. The 0.45 pF couplings also took the worst mismatch sample at ff_hot from 24.7 to 22.2 dB and at tt from 28.2 to 26.5 dB (schematic core), so they would spend most of the supply-rejection margin. The row stays pending with these figures.

The same runs show the model's agreement at ss_cold at 2.1 dB, over the 1.5 dB limit, on the first 0 of the preamble (-1.14 mV on the model, -0.90 mV on the transistors). The larger stage-1 pair left that bit nearer zero than before (-2.0 mV), where a 0.25 mV error is a large ratio. The other bits agree within 0.3 dB.

Baseband: the first preamble 0 with a free-running clk
------------------------------------------------------

The sign-off bursts put a clk rise on every mid-bit. The clk runs free against the transmitter, so the sample nearest mid-bit can come up to 125 ns early, and there the first 0 of the preamble was decided 1. With every clk rise 124.5 ns before mid-bit (``clk_lead`` in ``bench/burst.spice``) and every block extracted, it read -12.9 mV on the correct side at ss, 1.32 V, -40 C at -45 dBm, and -1.96 and -0.74 mV at the two ripple phases at ss_cold with -42 dBm and 100 mV of ripple. The same bit kept 8.3 mV at ss_cold, 95.7 mV at tt and 128.3 mV at ff_hot at -45 dBm (``signoff sim signoff/moswur.toml burst --corner ... --at clk_lead=124.5e-9``, before the repair). The new rows ``receive_early_clk_cold_high`` and ``ripple_early_clk_plus`` and ``_minus`` failed on that design.

At the first 0 both couplings have drooped for one bit only. Stage 2 limits at these levels, so the latch coupling's droop is a share of the limited swing and no longer grows with the input. Only the input coupling's droop does, and bb1 must cross zero before the sample. With a dominant pole of time constant tau and an input droop d over one bit, that needs exp(-t / tau) under d / (1 - d), where t is about 375 ns less the detector's and stage 2's delays. At ss_cold the stage-1 pole was 0.94 MHz and the input corner 15.3 kHz (d of 9%), because Rin was rhigh (-2300 ppm/K and +-25% at the resistor corners). Both were lowest at the same corner. A stronger input only raises the residue, which is why 1.32 V and -40 dBm were worse.

The repair was chosen on the bbamp block bench (``bench/blocks/bbamp.spice`` with ``sample_lead=124.5e-9``, bbamp schematic, detector-like source, 10 and 30 mV detector steps), where the old design read -21 and -128 mV at ss, 1.32 V, -40 C:

* Half the bandwidth capacitance put ss_cold's pole at 1.53 MHz and read +55 mV (+175 mV with a 100 mV step), but the bandwidth at ff_hot rose to 2.64 MHz, over the 2.0 MHz of the baseband's bandwidth row. rppd and cmim move together at the resistor and capacitor corners, and that alone spreads the pole 1.49 times between ss_cold and ff_hot (1.8 times with the transistors), so no capacitor value holds both ends.
* 0.85 of the capacitance alone read +1.2 mV, and 0.7 of it -71 mV with a 100 mV step, at 2.16 MHz at ff_hot.
* Rin in rppd at the old 1.77 Mohm put the input corner at 20 kHz at ss_cold and still read -294 mV with a 100 mV step. Rin in rhigh cut to 30 kHz at tt read +15 mV, with 52 kHz at ff_hot.
* Rin in rppd at 30 kHz and 0.85 of the capacitance read +33 and +31 mV, so the margin no longer falls as the input grows. Rlat in rppd as well added about 15 mV but needs 114 bars, and was not taken.

The first drawing of that repair (1.39 Mohm of Rin in sixty 90 um bars) passed DRC and LVS, but its 48 extra r3_cmc instances and their extracted capacitors made every receiver transient 19% slower (a 6 us burst run beside the old design, same load). Fix: Cin is now 6 pF a side in two 3 pF units and Rin 0.70 Mohm in fifteen bars a side, which keeps the time constant and costs 8% instead. The larger Cin also gives the pair's gate more of the signal, so the input corner reads 33, 28 and 39 kHz at tt, ss_cold and ff_hot, against 24, 15 and 41 kHz with rhigh. The two bandwidth capacitors are 0.80 pF each, and the pole reads 1.33, 1.06 and 1.84 MHz (block bench, extracted bbamp).

With every block extracted, the first 0 with each clk rise 124.5 ns early now keeps 117.7 mV at ss, 1.32 V, -40 C, 60.6 mV at ss_cold, 138.5 mV at tt and 143.4 mV at ff_hot (bit 12 there), at -45 dBm (same command). Under the 100 mV ripple at -42 dBm it keeps 80.7 and 85.0 mV at the two ripple phases at ss_cold and 202.4 and 208.3 mV at tt, with the ripple residue at the early edges within 1.7 mV. A review of the repair by a reviewer who saw only the specification and the repair plan put, on its own block bench, the smallest early margin at the crossing of fast hot transistors with wcs passives at 1.08 V, where the receiver reads 32.6 mV with every bit correct (``signoff sim`` of ``burst`` on a scratch configuration with that corner, extracted). That is under the 36 mV that ``decision_margin_early_clk`` holds at the three corners, and it stands in ``signoff/pending``. The same review found the baseband's gain from det to bb at 1 MHz at 27.9 dB at that crossing (extracted), under the 28.5 dB that ``bb_gain`` holds at its corners. It read 26.2 to 26.8 dB on the schematic before the repair, and it is listed too.

On the model the 3-sigma part at ff, 1.08 V, 125 C now counts 102 errors of 16,000 at -46 dBm, against 180, and the other three corners keep 0. The bb1 noise rose from 1.53, 1.34 and 1.49 mV rms to 1.62, 1.43 and 1.54 mV at tt, ss_cold and ff_hot with the higher pole, and the larger Cin adds about 0.7 dB of signal. The model's agreement at ss_cold, 2.1 dB on the first 0 before, reads 0.62 dB, because that bit now sits well below zero at bb1 (``signoff sim signoff/moswur.toml model``, every block extracted). The worst of 30 mismatch samples of the supply rejection reads 27.6, 25.7 and 23.5 dB at tt, ss_cold and ff_hot, against 27.9, 26.4 and 23.6 dB, because the larger Cin passes 0.7 dB more of the detector's own ripple difference to the baseband (``signoff sim signoff/moswur.toml supply_rejection --samples 30``, extracted). The block's own rejection on the extracted bbamp is 68.9, 67.1 and 70.9 dB at tt, ss_cold and ff_hot (the bbamp block bench on a scratch configuration with the layout). The cell is now 109.0 by 348.7 um (38,006 um2, from 30,945).

Model bench: recovered singular matrix
--------------------------------------

With bbamp extracted, the model bench's gain run at one of its seven temperatures printed "singular matrix" at a node between two Rin bars, and ngspice then finished that operating point by gmin stepping. The bench took every such line as a failure, so the run gave no figures. Fix: a singular matrix followed within a few lines by a completed gmin or source stepping is ngspice's own recovery and no longer counts, while one without it, and every other error line, still fails the run (``tests/test_model_bench.py``).
