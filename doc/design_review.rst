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
     - ``gain`` prints the gate voltage and M1's current. ``gain_temp`` runs the nine process and supply combinations. Run at tt (all three supplies) through ``signoff sim``, and at the nine combinations by a scratch script on the schematic.
   * - DR-2
     - A detector biased by a gate voltage in weak inversion moves its current by two orders of magnitude between ss_cold and ff_hot.
     - high
     - The detector pair sits on a tail current (vdd - Vgs) / Rref with Rref in rppd like RD.
     - Operating points at tt, ss_cold, ff_hot, ff 1.08 V 125 C and ss 1.32 V -40 C printed by a scratch run (tail 0.29 to 0.48 V, outputs 0.70 to 0.89 V). The ``receive`` row at ss_cold and ff_hot is not yet run.
   * - DR-3
     - Supply ripple reaching both detector gates is turned differential by gm mismatch and amplified by about 50 dB to the latch, giving 12 to 18 dB of rejection.
     - high
     - Shared tail bypassed at RF, Rb in rppd, and a detector whose gates, sources, loads and filter capacitors all return to vdd at 1 MHz (see the design notes).
     - ``supply_rejection`` at tt and its 30 mismatch samples (both met on the schematic). The known-answer run with a 3 mV offset on one detector device is not yet written.
   * - DR-4
     - A series inductor from the port to the gate holds the gate near 0 V, so M1 is off.
     - high
     - A 5 pF cap_cmim DC block between rf_in and the gate, with Riso feeding the gate side.
     - ``gain`` prints ``gate_offset_mv`` (gate against vbias_f) and ``s11_db``, both at tt.
   * - DR-5
     - The detector coupling loads lna_out by about 3 dB more than the Cc to Cg division alone.
     - medium
     - Budgeted as a parallel resistance, with the coupling corner near 20 MHz.
     - ``gain`` prints the gain at lna_out beside the gain at the detector gate (0.7 dB apart at tt).
   * - DR-6
     - A ramp ahead of the 30 kHz coupling reaches the latch as a constant, so the offset bench cannot flip large offsets.
     - medium
     - The ramp drives the DC side of the latch-input bias resistors, up and down.
     - ``latch_offset`` and the latch known-answer tests (``make latch-tests``).
   * - DR-7
     - An aborted tester command leaves the port out of frame until reset, and a tester clock idling high at reset release gives a false edge.
     - medium
     - Commands time out after 32 clk, and the edge detector starts from the synchronised level.
     - Icarus cases in ``rtl/tb_test_controller.sv`` (``make controller-tests``).
   * - DR-8
     - Comparing the model in the limiting second stage hides model gain errors from -2.7 to +6 dB.
     - medium
     - Compare the amplitude at bb1, which is linear at -45 dBm.
     - Not yet run: the model and its bench are not built.
   * - DR-9
     - A count shifted out on a slow tester clock makes the burst deck about 27 us long, and seven burst runs exceed the CI time.
     - medium
     - The count leaves on tst_dout at one bit per clk, and the carrier's step is set by the simulator's error control, not a fixed maximum step.
     - The tt ``burst`` run prints ngspice's CPU time and iteration counts.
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

The findings DR-11 to DR-13 come from a second review, of the change to M1's bias, by a reviewer who saw only the specification and the revised plan. Its proposal for DR-11 (source degeneration) was adopted, and the moderate-inversion bias without degeneration was dropped.
