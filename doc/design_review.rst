Design review
=============

The plan was reviewed before design by reviewers who saw only the specification and the plan. Each finding below keeps its identifier, the failing case they worked, its severity, the fix that went into the design, and the test or run that covers it. "Not yet run" means the covering test is written into the plan but has not been run on this design, and the item stays open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A gate bias that is a fixed fraction of vdd loses about 120 mV of overdrive at ss, 1.08 V, -40 C with the res wcs ratio, and one slope cannot flatten gain at both supply ends.
     - high
     - The two-material divider runs from vdd to a diode-connected replica of M1 (``tcbias``), so Vg tracks M1's threshold.
     - ``gain`` and ``gain_temp`` at the three corners, and ``gain_temp`` at each corner and supply through ``signoff run``: gain 22.8 to 25.4 dB and variation 0.21 to 0.71 dB over the nine process and supply combinations (schematic).
   * - DR-2
     - A detector biased by a gate voltage in weak inversion moves its current by two orders of magnitude between ss_cold and ff_hot.
     - high
     - The detector pair sits on a tail current (vdd - Vgs) / Rref with Rref in rppd like RD.
     - ``detector`` block bench (``bench/blocks/detector.spice``) prints the detector current, drain voltage and step for a 20 mV carrier: 48 uA, 0.79 V, 4.7 mV at tt; 35 uA, 0.75 V, 7.1 mV at ss_cold; 63 uA, 0.83 V, 2.9 mV at ff_hot; 45 uA, 0.69 V, 3.1 mV at ff, 1.08 V, 125 C (schematic, with the 6 um tail). The ``receive`` row passes at all three corners.
   * - DR-3
     - Supply ripple reaching both detector gates is turned differential by gm mismatch and amplified by about 50 dB to the latch, giving 12 to 18 dB of rejection.
     - high
     - Shared tail bypassed at RF, Rb in rppd, and a detector whose gates, sources, loads and filter capacitors all return to vdd at 1 MHz (see the design notes).
     - ``supply_rejection`` at the three corners (34.0 to 40.1 dB) and in 30 mismatch samples at tt (worst 25.5 dB), all met on the schematic. ``detector_offset`` puts a 3 mV threshold offset on one signal-side device, then on both: 37.1 and 34.9 dB at tt, 30.8 and 25.7 dB at ss_cold, 35.6 and 37.5 dB at ff_hot. The same run prints the ripple at the detector gates (common mode -0.1 dB, difference -81 dB at tt) and outputs (common mode -0.9 dB, difference -64 dB).
   * - DR-4
     - A series inductor from the port to the gate holds the gate near 0 V, so M1 is off.
     - high
     - A 5 pF cap_cmim DC block between rf_in and the gate, with Riso feeding the gate side.
     - ``gain`` prints ``gate_offset_mv`` (below 1 uV) and ``s11_db`` (-26.9 dB at tt), and ``lna_loading`` gives -28.3 and -23.7 dB at ss_cold and ff_hot (schematic).
   * - DR-5
     - The detector coupling loads lna_out by about 3 dB more than the Cc to Cg division alone.
     - medium
     - Budgeted as a parallel resistance, with the coupling corner near 20 MHz.
     - ``lna_loading`` runs the LNA with and without the detector network: the network costs 0.72 dB at tt, 0.77 dB at ss_cold and 0.68 dB at ff_hot (schematic).
   * - DR-6
     - A ramp ahead of the 30 kHz coupling reaches the latch as a constant, so the offset bench cannot flip large offsets.
     - medium
     - The drive goes to the DC side of the latch-input bias resistors. It was first a ramp up and down, and is now a bisection on a DC drive with each trial from its own operating point, which is 20 times faster (design notes, latch offset bench run time).
     - ``latch_offset`` and the latch known-answer tests (``make latch-tests``): +20 mV in series with lat_p reads +19.92 mV, with lat_n -20.08 mV, twice the search range moves it by 0.00 mV, and a range that never flips gives no figure; 40 mismatch samples at tt give 22.0 mV at 3 sigma on the schematic, and 20.4 mV (``signoff run signoff/moswur.toml``) and 19.4 mV (``signoff run signoff/latch.toml``) on the extracted latch in ``.ci/run``.
   * - DR-7
     - An aborted tester command leaves the port out of frame until reset, and a tester clock idling high at reset release gives a false edge.
     - medium
     - A command whose next bit does not come within 64 clk is dropped (DR-20), and the edge detector starts from the synchronised level after reset release.
     - Icarus cases in ``rtl/tb_test_controller.sv`` (``make controller-tests``, passing), and the logic bench around the model (row ``logic_bench``): a partial 1, 1, 0 command and a pause, then each of 000, 001, 010, 100 and 101, at both ends of the tester clock's range and with its phase free, 0 failures of 195 checks (``signoff sim signoff/moswur.toml logic``, RTL in Icarus). The reset test (row ``logic_reset``) releases reset under every level of tst_clk, tst_din and data and counts 0 unknown outputs.
   * - DR-8
     - Comparing the model in the limiting second stage hides model gain errors from -2.7 to +6 dB.
     - medium
     - Compare the amplitude at bb1, which is linear at -45 dBm.
     - ``model.agreement_db`` (row ``model_agreement``) compares bb1 at -45 dBm: 0.042, 0.014 and 0.051 dB at tt, ss_cold and ff_hot (``signoff sim signoff/moswur.toml model --corner tt,ss_cold,ff_hot``, extracted rfcore, bbamp schematic). The model's own tests (``tests/test_model.py``) plant a detector law 3 dB high and 3 dB low, and each moves the figure by at least 2.5 dB.
   * - DR-9
     - A count shifted out on a slow tester clock makes the burst deck about 27 us long, and seven burst runs exceed the CI time.
     - medium
     - Superseded by DR-15: the count now leaves at the tester's pace, because one bit per clk cannot be read on the tester port. The read-out is carrier-free, so the deck grows to 33.4 us at small cost, and the carrier's step is left to the simulator's error control.
     - The tt ``burst`` run prints ngspice's CPU time and step counts (``rusage``). In two ``.ci/run`` runs on clean clones on 2026-12-23, the tt -45 dBm burst took 259 s and 320 s of analysis (both 163,187 accepted, 37,605 rejected points), and the whole CI run 13 min 7 s and 15 min 26 s of wall time on 8 cores, under the plan's 25 min target.
   * - DR-10
     - Arithmetic slips in the plan's step count, rejection table and first-zero margin.
     - low
     - Corrected in the plan.
     - None beyond DR-3 and DR-9.
   * - DR-11
     - The bias first chosen in design (M1 in moderate inversion, below its gm zero-TC point) holds gain but lets the absolute gate voltage fall 41 to 52 mV from -40 to 125 C in all 21 cases worked, so the specification's sentence that the gate voltage rises with temperature is met only for the boost above the replica.
     - high
     - About 0.2 V of DC source degeneration in rppd under M1 (bypassed at RF by 5 pF) and five times that under the replica. The degeneration drop rises with the mirror current, so the gate rises while gm holds.
     - ``gain_temp`` prints ``gate_rise_mv`` at each supply. A scratch sweep of the nine process and supply combinations on the schematic gave a gate rise of 3.7 to 38.7 mV and a gain variation of 0.21 to 0.70 dB.
   * - DR-12
     - A replica of 0.5 um by 0.13 um has about 15 mV of threshold sigma, so M1's current had a sigma of 14.8% in 100 seeded runs and the gain a sigma of 0.83 dB, enough to push a worst-corner part under 18 dB.
     - medium
     - The replica is one 2 um finger identical to M1's fingers (ratio 1/5), over five of M1's degeneration units in series.
     - A fixed-seed mismatch run of the ``gain`` bench (``signoff sim ... gain --samples 30``).
   * - DR-13
     - Holding gm at 180 to 225 uA needs the current to rise 33 to 38% over temperature, not 25%, and a top leg that is mostly rhigh overshoots.
     - low
     - The rhigh share is sized by simulation for flat gain at the nine combinations, and the chosen mix is recorded in ``spice/tcbias.spice``.
     - The same nine-combination sweep as DR-11.
   * - DR-14
     - At 20 MHz the latch always samples one ripple phase, so the ripple residue acts as a fixed offset. A bench with one phase can see a residue that helps the weak first 0, while half a period later the same residue flips it.
     - medium
     - The burst deck first runs eight short carrier-free transients with the ripple phase stepped by 6.25 ns, and finds the phases of the largest positive and negative residue at the latch input. It then runs the burst at both and reports the larger bit-error count.
     - ``burst`` at -42 dBm with 100 mV of ripple, at tt and ss_cold (``receive_ripple``), and each phase's bit errors as the project's own rows ``ripple_phase_plus`` and ``ripple_phase_minus`` in signoff/moswur.toml; the decider's choice of the worse phase has known-answer tests in both orders (``tests/test_burst_decide.py``). At tt the residue spans +9.2 mV to -8.8 mV (schematic).
   * - DR-15
     - The count left tst_dout at one bit per clk (4 Mb/s), but a tester on the three-wire port runs its clock under 1 MHz and does not see clk, so it cannot sample the count.
     - high
     - After the window closes, tst_dout shows a ready 1. Each tester clock rise with tst_din at 0 then advances it through the nine count bits MSB first and a stop bit of 1, and the next rise returns it to 0.
     - Icarus read-out cases in ``make controller-tests``. The burst deck reads the count at 800 kHz through the controller in d_cosim (``tester_count_burst``). The project's own rows run ``bench/tester_readout.spice``, a tester polling tst_dout on one free-running tst_clk, and read 16 ones at 71 kHz, 500 kHz and 909 kHz with a whole frame at 500 kHz (tt, schematic of the kit cells, RTL in Verilator). The planted fault ``tests/faults/readout_per_clk.patch`` steps the read-out on every clk, as before the fix; the 500 kHz tester then reads no frame, and ``tester_frame_500khz`` fails (run by hand in a patched copy, and by the faults check of ``signoff run``).
   * - DR-16
     - At a tester clock near 1 MHz, a read-out step can take 1 us after the tester's rise, so a tester sampling just before its next rise reads each bit one place late.
     - high
     - tst_dout is registered once after the edge detector, so it changes at most 4 clk (1 us) after the pin edge. The tester reads at 800 kHz or slower and samples in the last 100 ns before its next rise.
     - Icarus latency case with the first synchroniser flop resolving late (worst 999 ns), and the 800 kHz read-out in ``bench/blocks/cosim.spice`` (652 ns in d_cosim).
   * - DR-17
     - The opcode bit was taken from tst_din in the same clk as the tst_clk edge, so a tester that changes tst_din on its falling edge at 1 MHz could have the next bit read and enter a wrong mode.
     - high
     - tst_din passes one more flop than tst_clk, and the tester changes tst_din on the falling edge with tst_clk high and low for at least 500 ns.
     - Icarus case 1, 1, 0, 1 at 1 MHz with 450 ns high time and the late first flop, ending in the 256 clk count.
   * - DR-18
     - A tester that keeps clocking while it polls for ready can have an edge in flight as the window closes, which advances the frame before ready has been seen.
     - medium
     - Edges acted on within 2 clk after the close are ignored, and the tester keeps tst_clk low from the last opcode bit until it has sampled ready.
     - Icarus polling cases at 800 kHz and 667 kHz, with a rise 300 ns and 50 ns before the close.
   * - DR-19
     - If the start bit that aborts a read-out only returned the parser to idle, the next command's opcode would be taken one bit late.
     - high
     - A start bit outside a command aborts any count or read-out and begins the next command.
     - Icarus case that reads nine bits only, then sends 1, 1, 0, 1 while polling, and expects the 256 clk window and ready.
   * - DR-20
     - At the slowest legal tester clock within a command, bits are 32 clk apart, so a 32 clk time-out drops about half of the legal commands.
     - high
     - The time-out restarts at each accepted bit and drops a command whose next bit is not acted on within 64 clk. Tester bits come at most 15.75 us apart, because a bit seen one clk late at 16 us would be dropped.
     - Icarus case 1, 1, 0, 0 at an 8.002 us period, and the time-out cases at 64 and 65 clk.
   * - DR-21
     - A tester pulse shorter than a clk period can miss every clk rise, so the frame silently loses a bit and a count of 16 reads 8.
     - medium
     - The tester rule is at least 500 ns high and low. A lost or extra step shifts the stop bit, so the tester rejects the frame.
     - Icarus cases with 500 ns pulses (reads 16), and with a short pulse and a 5 ns glitch (both rejected by the stop bit).
   * - DR-22
     - Synchroniser flops reset to 0 under a tester holding tst_clk and tst_din high give a false start bit at release.
     - medium
     - Every flop is reset, edges are ignored for 3 clk after release while the edge flop loads the pin level, and undefined opcodes act as normal.
     - Icarus case with the lines high through reset, then 1, 1, 0, 0, checking for no unknown output and the 32 clk count. Note that a test cannot tell the 3 clk settle from a shorter one, because the tst_din flops reset to 0.
   * - DR-23
     - A reset or abort during the read-out leaves tst_dout at 0, which a tester reads as valid zero bits.
     - medium
     - A stop bit of 1 follows the count, and a frame whose stop bit is 0 is rejected.
     - Icarus case with reset after the fifth read-out rise. ``rtl/tst_dout_read.spice`` and ``scripts/burst_decide.py`` refuse a frame whose stop bit is 0 (their own tests).
   * - DR-24
     - An 8-bit counter wraps 256 to 0, and an off-by-one enable gives a 33 or 257 clk window.
     - medium
     - Already handled: the counter has nine bits and runs exactly 32 or 256 clk.
     - Icarus cases with the latch held at 1 and at 0 in both windows (32, 256, 0, 0).
   * - DR-25
     - A bench that changes a tester pin in the same step as a clk rise makes the window start depend on the simulator's scheduling.
     - low
     - Benches drive the tester pins 100 ns after a clk rise.
     - An Icarus assertion on pin changes near clk rises. Ready comes 36 clk after the last opcode rise in both Icarus and d_cosim.
   * - DR-26
     - One amplitude on the settled 1s at bb1 hides the model's coupling corners: with the 30 kHz corner wrong by a factor of 2 the 1s move 0.4 dB, while the first 0's margin moves 5.2 dB.
     - medium
     - The agreement figure is the worst difference over the mid-bit samples at bb1 of the first preamble bits, the first 0 included.
     - ``model.agreement_db`` over the first four preamble bits (1, 0, 1, 0), and the model's own tests in ``tests/test_model.py``: the input coupling corner doubled or halved takes the figure past 1.5 dB.
   * - DR-27
     - The flow's hold check would pair the fast Liberty's cold clock tree with a latch delay taken at 125 C, and a typed delay goes stale when the latch changes.
     - medium
     - The SDC gives data a minimum input delay of 0 and a generous constant maximum.
     - ``flow.hold_slack_ns`` (row ``flow_hold_slack``) with ``flow/constraint.sdc``: the flow put a delay cell on data, whose hold slack is then 0.25 ns at the fast corner and 0.57 ns at the slow one with the 5% derate, and the worst hold slack of the block is 0.119 ns (``make flow``, routed).
   * - DR-28
     - The latch has no input-referred noise in either clock state, so a plain ``.noise`` run would leave it out of the model's bit-error rate.
     - medium
     - ``.noise`` of the input pair at its evaluation-phase current with the outputs held at the precharge level, or a stated kT/C estimate.
     - The model takes the stated kT/C estimate on 10 fF a side, and the model bench prints it (``latch_noise_uv``, 910 uV at 27 C). The bb1 noise is weighted by the latch coupling's high-pass and is a seeded estimate from ``.noise``, which the sweep records say.
   * - DR-29
     - The 5 pF DC block's bottom plate adds about 31 fF on the match's resonant node after extraction, which would move the resonance to about 834 MHz and cost about 1.4 dB of gain.
     - low
     - The off-core match is retuned on the extracted core at tt and its values recorded, with the return loss better than -10 dB at 868 MHz.
     - ``gain`` prints ``s11_db`` on the extracted core: with 91 nH and 0.30 pF, -24.3 dB at tt, -23.5 dB at ss_cold and -26.6 dB at ff_hot (``signoff run signoff/rfcore.toml``, extracted). Before the retune the extracted core gave -7.2 dB at tt.
   * - DR-30
     - The 64-clk time-out is 16 us, so a 50 kHz tester clock, which meets "under 1 MHz", has every command dropped.
     - low
     - Already handled by DR-20. The README states both ends: bits of a command at most 15.75 us apart, tst_clk at least 500 ns high and low.
     - Icarus cases at an 8.002 us period (slow end) and at 1 MHz with 450 ns high (fast end) in ``make controller-tests``. The logic bench runs every mode, both windows, read-out, abort and time-out with command bits 15.75 us apart (63.5 kHz) and at 1 MHz, 0 failures. Its planted fault, a 32-clk time-out (``tests/faults/command_timeout_32clk.patch``), gives 42 failures, all at the slow end.
   * - DR-31
     - The detector's weak-inversion law and the baseband gm fall with temperature, so the burst's smallest decision margin at ff, 1.08 V, 125 C was 21.0 mV, below that crossing's 25.2 mV 3-sigma latch offset plus the ripple residue.
     - medium
     - The burst prints ``margin_mv``. The baseband reference is rhigh against the rppd loads, so the bias rises with temperature, and stage 2 has a 32/1 pair with 26 kohm loads.
     - Rows ``decision_margin`` (three corners) and ``decision_margin_hot_low`` (ff, 1.08 V, 125 C), both at least 36 mV. On the schematic the margin is 118.6, 71.1, 84.4 and 43.3 mV at tt, ss_cold, ff_hot and the crossing (``signoff sim signoff/moswur.toml burst``). Known-answer tests in ``tests/test_burst_decide.py``.
   * - DR-32
     - In bias mode vbias_f reaches the pad through about 0.8 Mohm, so a 100 kohm tester load reads 73 mV instead of 0.79 V and starves M1.
     - medium
     - Each mode states its tester load, and the load or the circuit makes the reading true within 1%.
     - ``testpad`` bench with rows ``pad_bias_error``, ``pad_bias_m1_recovery``, ``pad_baseband_error``, ``pad_baseband_step_error`` and ``pad_baseband_bits``, a receiver behind the mux and its twin in normal mode as the reference. Bias mode into 1 Gohm and 100 pF from 0 V, read 2 ms after the command: -0.11, -0.16 and -0.04% at tt, ss_cold and ff_hot, and M1 within 0.07% of its earlier current 100 us after the mode ends. Baseband into 10 Mohm and 1 pF: level -0.27, -0.29, -0.24% and bit step +0.11, -0.11, +0.50%, with 0 bit errors (``signoff sim signoff/moswur.toml testpad --corner tt,ss_cold,ff_hot``, extracted rfcore). A 1 Mohm active probe reads about 2.4% low, so the stated load matters.
   * - DR-33
     - The vbias_f filter comment claimed a corner near 1 kHz, while about 816 kohm with 5.4 pF is near 36 kHz.
     - low
     - Every RC, gain and current comment of lna, tcbias, detector and bbamp recomputed from its sizes and from operating-point runs. Others were wrong too and are mended, among them the detector and baseband reference filters (3.2 Mohm with 5 pF, near 10 kHz, not 12 kHz) and the baseband reference's supply sensitivity (1.3, not 1.7 times vdd).
     - Reading those block files against their sizes. The latch's comments were read but its timing claims were not rerun, and testmux was not reread.
   * - DR-34
     - ``make sim PIN=-45`` judged the ripple-phase rows at no ripple, where no such figure was printed, so it failed before any decided bit was shown.
     - high
     - With no ripple the decider prints both per-phase figures equal to the one burst's errors, and a ripple run without its second phase fails. The target prints every decided bit and then returns the worse status of signoff and the decider.
     - ``.ci/run`` runs ``make sim PIN=-45`` on its clean clone. At -70 dBm the target prints the bits with 8 errors and fails.
   * - DR-35
     - At ff_hot the cascode M2 has 0.285 V of drain-source voltage against a saturation voltage of 0.276 V, so the -45 dBm swing at lna_out takes it into triode on every negative peak.
     - medium
     - The cascode tap moved 4.5 kohm below vdd (Rcas 4.5 kohm of rhigh, Rtop 9.8 kohm, so the divider's total and material hold). The gain bench copies M1 and M2 at the core's terminal voltages for their saturation voltages.
     - Rows ``cascode_headroom`` (three corners) and ``cascode_headroom_hot_low``, M2 at least 60 mV above saturation after the -45 dBm peak swing: 73.6 mV at ff_hot and 98.4 mV at ff, 1.08 V, 125 C (``gain``, extracted). ``gain_temp`` at the nine combinations: at most 0.67 dB (schematic) and in the CI run under the README's Results.
   * - DR-36
     - The stated bias-mode tester load (1 Gohm and 100 pF from 0 V) pulls vbias_f down by charge sharing, so M1 is back within 1% only 0.66, 1.17 and 0.34 ms after the command, while the datasheet says that the receiver keeps running in every mode.
     - medium
     - The datasheet and the README's test-pad table state the dead time and the reading time, and the datasheet's sentence now says the receiver decides no valid bit in bias mode until M1 is back.
     - Rows ``pad_bias_dead_time`` (M1 back within 1% at most 1.5 ms after the command) and ``pad_bias_m1_current`` (M1 within 1% when the pad is read, 2 ms after the command), from the test-pad bench at the three corners.
   * - DR-37
     - The model's latch threshold is the bias difference at its pins, so its bit-error rates described a part with no offset. With the 3-sigma offset the model counted 0.9e-2 to 1.4e-2 at -45 dBm at ff, 1.08 V, 125 C.
     - high
     - The model takes a part's latch offset (``+offset_mv``). ``make sweep`` runs each of tt, ss_cold, ff_hot and ff 1.08 V 125 C (hot_low) three times: no offset and the two 3-sigma bounds of 40 samples of the extracted latch there. The model bench counts the bit errors of a part at the 3-sigma offset, both signs, at -46 dBm, and the circuit was mended through DR-46.
     - Rows ``part_errors`` (three corners, 26 mV) and ``part_errors_hot_low`` (25 mV), at most 16 errors of 16,000, with the planted fault ``tests/faults/bandwidth_cap_shorted.patch`` (26 errors at the crossing in the CI run). The model's own tests plant an offset of each sign (``tests/test_model.py``). The records are ``runs/sweep_*_offset_low.md`` and ``runs/sweep_*_offset_high.md``.
   * - DR-38
     - The ripple-path row is filed as a fault of the tool, although a deck that places the receiver from its blocks can probe the extracted core.
     - medium
     - ``bench/ripple_paths.spice`` places the receiver's blocks itself, as the test-pad deck does, so its probes reach the extracted core. The schematic stand-in target is gone.
     - Row ``gate_ripple_difference`` in CI on the extracted core, off the pending list.
   * - DR-39
     - CI took 31 to 32 minutes on 8 cores and 157 to 161 minutes of CPU, so it would not fit a machine with two cores.
     - medium
     - The latch offset bench became a bisection on a DC drive, 2.9 s of CPU a sample instead of 70 s. The burst deck caps its step at 10 ns instead of the 1 ns print step, so the read-out without a carrier takes longer steps (135k of 160k points were the burst, the same figures within 0.02 mV, schematic).
     - The README's CI time from a clean-clone ``.ci/run``: 29 min 0 s and 157.1 min of CPU with every block drawn, so the CPU budget is missed by 7.1 min and this item stays open.
   * - DR-40
     - The worst of 30 supply-rejection samples is 1.6 dB above the limit at tt and 15.5 dB at ss_cold, which the specification does not ask for.
     - medium
     - ``bench/blocks/mismatch_paths.spice`` put one sigma into one device of each kind: the detector pair and stage 1's pair dominated, the detector loads next (design notes). The detector pair went to 8/0.6 um a finger, its tail and mirror to 24 um long, its loads to 1 by 52 um, and stage 1's pair to 48/2 um.
     - Rows ``supply_rejection_mismatch_margin`` (at least 26 dB at tt), ``supply_rejection_mismatch_cold`` and ``supply_rejection_mismatch_hot`` (at least 20 dB), worst of 30 samples: 27.9, 26.4 and 23.6 dB at tt, ss_cold and ff_hot with every block extracted (the clean-clone ``.ci/run`` that the README names). The larger detector pair cost the 3-sigma part at ff, 1.08 V, 125 C its margin (DR-46).
   * - DR-41 to DR-45
     - Duty-cycled listening and the 2.4 GHz channel: static paths left on while off, the controller's power outside every current row, a channel change restarting the core and stepping the couplings, the 2.44 GHz CPU time, and a count through the settle time.
     - high to medium
     - Fixes written into the plan for those modes.
     - Not yet built (``duty_cycled_listening`` and ``channel_24`` in ``signoff/pending``).
   * - DR-46
     - The baseband passed its noise up to 5.6 MHz at ff, 1.08 V, 125 C, while a 1 Mb/s decision needs about 1 MHz, so a 3-sigma part counted 302 and 415 errors of 16,000 at -46 dBm there (model).
     - high
     - Two cmim across stage 1's loads set a dominant pole near 1 MHz (sizes since DR-47). A lower stage-1 input bias, a 3 pF input coupling, wider pairs and larger loads raise the gain where the latch offset is referred. The model's band-pass fit is exact for close corners (design notes).
     - The rows of DR-37 and ``model_agreement`` at the three corners. Before the supply-rejection mend (DR-40), the clean-clone ``.ci/run`` read 0 at the three corners and 6 of 16,000 at the crossing. After it, with every block extracted, the crossing counts 180 of 16,000 and ``make sweep`` puts the 3-sigma part at 1e-3 at -50.7, -50.0, -47.6 and -45.0 dBm at tt, ss_cold, ff_hot and ff 1.08 V 125 C, and ``model_agreement`` read 2.1 dB at ss_cold on a bit near zero. After DR-47 the crossing counts 102 and the agreement reads 0.62 dB. The crossing's row is in ``signoff/pending`` with its figures and attempts (design notes).
   * - DR-47
     - A free-running clk samples the first preamble 0 up to 125 ns early. At ss, 1.32 V, -40 C it was decided 1.
     - high
     - Rin in rppd, Cin 6 pF, 0.80 pF bandwidth capacitors (design notes).
     - The ``receive_early_clk`` and ``ripple_early_clk`` rows.

The findings DR-11 to DR-13 come from a second review, of the change to M1's bias, by a reviewer who saw only the specification and the revised plan. Its proposal for DR-11 (source degeneration) was adopted, and the moderate-inversion bias without degeneration was dropped.

DR-14 and DR-15 come from a second reading of the plan against the specification, with nothing simulated. DR-16 to DR-25 come from a review of the new read-out by a reviewer who saw only the specification and the changed plan. Its last case, an opcode that repeats the read-out, was not adopted, because a tester that loses a frame can repeat the count command.


DR-26 to DR-30 come from a fresh reading of the plan's sections on the drawn core, the model and the logic flow. DR-31 to DR-34 come from a review of the landed receiver with runs of its schematic. DR-35 to DR-40 come from the review of the drawn and modelled receiver, DR-41 to DR-45 from a reading of the plan for duty-cycled listening and the 2.4 GHz channel, and DR-46 from the review after the latch was drawn, which ran the model with changed parameters.
