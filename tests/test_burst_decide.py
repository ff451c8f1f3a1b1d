"""Known-answer tests of the burst decision, decision margin and count read-out."""
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import burst_decide  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "burst_decide.py")
BITS = "1010101010100101"
VDD = 1.2
TSTART, TBIT, TCLK = 2e-6, 1e-6, 250e-9
READOUT_FIRST, READOUT_PERIOD = 20e-6, 1.25e-6
TSTOP = READOUT_FIRST + 12 * READOUT_PERIOD


def bit_index(time):
    return int((time - TSTART) // TBIT)


def clean_latch(time):
    """50 mV at the latch input on the side of the bit being sent."""
    return 0.05 * (2 * sent_bit(time, latency=0) - 1)


def latch_with(volts):
    """Latch input difference on the correct side, with volts[k] in bit k and 50 mV elsewhere."""
    def latch(time):
        return (2 * sent_bit(time, latency=0) - 1) * volts.get(bit_index(time), 0.05)
    return latch


def write_run(folder, decision, count_frame=None, ready=18.5e-6, stop=1, tstop=TSTOP, bits=BITS, step=2e-9,
              latch=clean_latch, name="burst_wave.txt", ripple=0, clk_lead=0.0, stated_lead=None, readout=None):
    """decision(edge_time) gives the latch's bit after each clock edge, latch(time) lat_p - lat_n.

    The clock rises clk_lead ahead of each mid-bit, and the parameter file states
    stated_lead (clk_lead unless given). tst_dout shows ready from the time ready, and each
    tester rise advances it by one bit, 600 ns late: the count MSB first, the stop bit, then 0.
    """
    stated = clk_lead if stated_lead is None else stated_lead
    if readout is None:
        readout = int(ripple == 0 and stated == 0)
    with open(os.path.join(folder, "burst_params.txt"), "w") as handle:
        handle.write(f"tstart {TSTART}\ntbit {TBIT}\ntclk {TCLK}\nclk_lead {stated}\nvdd {VDD}\n"
                     f"ripple {ripple}\nreadout {readout}\nbits {bits}\n"
                     f"readout_first {READOUT_FIRST}\nreadout_period {READOUT_PERIOD}\n")
    delay = (-clk_lead) % TCLK
    edges = [delay + (index - 1) * TCLK for index in range(int(tstop / TCLK) + 2)]
    frame = []
    if count_frame is not None:
        frame = [1] + [int(bit) for bit in format(count_frame, "09b")] + [stop, 0]
    lines = []
    steps = int(tstop / step)
    for index in range(steps + 1):
        time = index * step
        last = int((time - delay) // TCLK) + 1
        phase = time - edges[last]
        clock = VDD * min(phase / 1e-9, 1.0) if phase < TCLK / 2 else VDD * max(0.0, 1 - (phase - TCLK / 2) / 1e-9)
        edge = edges[last] if phase >= 2e-9 else edges[last] - TCLK
        if time < delay:
            clock, edge = 0.0, -1.0
        data = VDD * decision(edge) if edge >= 0 else 0.0
        if frame and time >= ready:
            slot = sum(1 for rise in range(11) if time >= READOUT_FIRST + rise * READOUT_PERIOD + 600e-9)
            dout = VDD * frame[slot]
        else:
            dout = 0.0
        lines.append(f"{time:.12e} {data:.6e} {time:.12e} {dout:.6e} {time:.12e} {clock:.6e} "
                     f"{time:.12e} {latch(time):.6e}\n")
    with open(os.path.join(folder, name), "w") as handle:
        handle.writelines(lines)


def sent_bit(time, latency=100e-9, bits=BITS):
    index = int((time - latency - TSTART) // TBIT)
    return int(bits[index]) if 0 <= index < len(bits) else 0


def drop_param(folder, name):
    """Remove the line of one parameter from the run's parameter file."""
    path = os.path.join(folder, "burst_params.txt")
    with open(path) as handle:
        kept = [line for line in handle if line.split()[0] != name]
    with open(path, "w") as handle:
        handle.writelines(kept)


def run_script(folder):
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def worst_line(folder):
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    return [line for line in result.stdout.splitlines() if line.startswith("smallest margin")]


class KnownAnswers(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_clean_burst_and_count(self):
        write_run(self.folder, sent_bit, count_frame=13)
        code, figures = run_script(self.folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures, {"bit_errors_phase_plus": 0, "bit_errors_phase_minus": 0, "bit_errors": 0,
                                   "margin_mv": 50.0, "count_ones": 13})

    def test_no_ripple_phases_carry_the_errors(self):
        write_run(self.folder, lambda time: 1 - sent_bit(time), count_frame=1)
        figures = run_script(self.folder)[1]
        self.assertEqual(figures["bit_errors_phase_plus"], 16)
        self.assertEqual(figures["bit_errors_phase_minus"], 16)

    def test_count_bit_order(self):
        # 13 read LSB first would be 352
        write_run(self.folder, sent_bit, count_frame=0b100000010)
        self.assertEqual(run_script(self.folder)[1]["count_ones"], 258)

    def test_inverted_data_fails_every_bit(self):
        write_run(self.folder, lambda time: 1 - sent_bit(time), count_frame=1)
        self.assertEqual(run_script(self.folder)[1]["bit_errors"], 16)

    def test_two_flipped_bits(self):
        def decision(time):
            bit = sent_bit(time)
            middle_of = [TSTART + (k + 0.5) * TBIT for k in (3, 12)]
            return 1 - bit if any(abs(time - middle) < 1e-9 for middle in middle_of) else bit
        write_run(self.folder, decision, count_frame=1)
        self.assertEqual(run_script(self.folder)[1]["bit_errors"], 2)

    def test_sample_nearest_mid_bit_after(self):
        # Only the edge at mid-bit carries the right bit; its neighbours carry the wrong one.
        def decision(time):
            offset = (time - TSTART) % TBIT
            right = sent_bit(time, latency=0)
            return right if abs(offset - TBIT / 2) < 1e-9 else 1 - right
        write_run(self.folder, decision, count_frame=1)
        self.assertEqual(run_script(self.folder)[1]["bit_errors"], 0)

    def test_sample_nearest_mid_bit_half_period(self):
        # A factor of 2 in the bit period picks other edges and must show errors.
        timing = {"tstart": TSTART, "tbit": TBIT / 2, "tclk": TCLK, "clk_lead": 0.0, "vdd": VDD}
        write_run(self.folder, sent_bit, count_frame=1)
        time, data, _, clock, _ = burst_decide.read_wave(os.path.join(self.folder, "burst_wave.txt"))
        decided = burst_decide.decide(timing, [int(bit) for bit in BITS], time, data, clock)
        self.assertGreater(sum(int(sent) != got for sent, got in zip(BITS, decided)), 3)

    def test_early_clock_decides_on_the_early_edge(self):
        # The clock rises 124.5 ns before mid-bit. Only the decision of that edge carries the
        # right bit; the edge after mid-bit, 125.5 ns late, carries the wrong one.
        def decision(time):
            offset = (time - TSTART) % TBIT
            right = sent_bit(time, latency=0)
            return right if abs(offset - (TBIT / 2 - 124.5e-9)) < 1e-9 else 1 - right
        write_run(self.folder, decision, count_frame=16, clk_lead=124.5e-9)
        code, figures = run_script(self.folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures["bit_errors"], 0)

    def test_early_clock_margin_before_mid_bit(self):
        # 9 mV in the 20 ns around the early edge, 40 mV from mid-bit on.
        def latch(time):
            offset = (time - TSTART) % TBIT
            near = abs(offset - (TBIT / 2 - 124.5e-9)) < 10e-9
            return (2 * sent_bit(time, latency=0) - 1) * (0.009 if near else 0.04)
        write_run(self.folder, sent_bit, count_frame=16, latch=latch, clk_lead=124.5e-9)
        self.assertAlmostEqual(run_script(self.folder)[1]["margin_mv"], 9.0, delta=0.05)

    def test_clock_on_mid_bit_in_an_early_run_fails(self):
        write_run(self.folder, sent_bit, count_frame=16, stated_lead=124.5e-9)
        code, figures = run_script(self.folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("bit_errors", figures)

    def test_early_clock_in_a_mid_bit_run_fails(self):
        write_run(self.folder, sent_bit, count_frame=16, clk_lead=124.5e-9, stated_lead=0.0)
        self.assertNotEqual(run_script(self.folder)[0], 0)

    def test_run_without_read_out_has_no_count(self):
        write_run(self.folder, sent_bit, count_frame=None, tstop=18.5e-6, clk_lead=124.5e-9)
        code, figures = run_script(self.folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures, {"bit_errors_phase_plus": 0, "bit_errors_phase_minus": 0, "bit_errors": 0,
                                   "margin_mv": 50.0})

    def test_read_out_run_without_frame_fails(self):
        write_run(self.folder, sent_bit, count_frame=None, tstop=18.5e-6, readout=1)
        self.assertNotEqual(run_script(self.folder)[0], 0)

    def test_garbled_read_out_flag_fails(self):
        write_run(self.folder, sent_bit, count_frame=16, readout="yes")
        self.assertNotEqual(run_script(self.folder)[0], 0)
        write_run(self.folder, sent_bit, count_frame=16, readout=2)
        self.assertNotEqual(run_script(self.folder)[0], 0)

    def test_missing_read_out_flag_fails(self):
        write_run(self.folder, sent_bit, count_frame=16)
        drop_param(self.folder, "readout")
        self.assertNotEqual(run_script(self.folder)[0], 0)

    def test_missing_clk_lead_fails(self):
        write_run(self.folder, sent_bit, count_frame=16)
        drop_param(self.folder, "clk_lead")
        self.assertNotEqual(run_script(self.folder)[0], 0)

    def write_second_phase(self, decision, latch=clean_latch):
        write_run(self.folder, decision, tstop=18.5e-6, latch=latch, name="burst_wave_phase.txt", ripple=0.1)

    def test_worst_phase_second(self):
        write_run(self.folder, sent_bit, count_frame=16)
        self.write_second_phase(lambda time: 1 - sent_bit(time) if time < TSTART + 3 * TBIT else sent_bit(time))
        code, figures = run_script(self.folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures, {"bit_errors_phase_plus": 0, "bit_errors_phase_minus": 3,
                                   "bit_errors": 3, "margin_mv": 50.0})

    def test_worst_phase_first(self):
        write_run(self.folder, lambda time: 1 - sent_bit(time) if time < TSTART + 2 * TBIT else sent_bit(time),
                  count_frame=16)
        self.write_second_phase(lambda time: 1 - sent_bit(time) if time < TSTART + TBIT else sent_bit(time))
        code, figures = run_script(self.folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures, {"bit_errors_phase_plus": 2, "bit_errors_phase_minus": 1,
                                   "bit_errors": 2, "margin_mv": 50.0})

    def test_garbled_second_phase_fails(self):
        write_run(self.folder, sent_bit, count_frame=16)
        self.write_second_phase(sent_bit)
        with open(os.path.join(self.folder, "burst_wave_phase.txt"), "a") as handle:
            handle.write("1.9e-05 0.0 1.9e-05\n")
        self.assertNotEqual(run_script(self.folder)[0], 0)

    def test_known_margin_and_worst_bit(self):
        write_run(self.folder, sent_bit, count_frame=16, latch=latch_with({5: 0.012}))
        code, figures = run_script(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["margin_mv"], 12.0, delta=0.05)
        self.assertEqual(worst_line(self.folder), ["smallest margin at bit 5 of burst_wave.txt"])

    def test_worst_margin_early(self):
        write_run(self.folder, sent_bit, count_frame=16, latch=latch_with({2: 0.012, 13: 0.020}))
        self.assertAlmostEqual(run_script(self.folder)[1]["margin_mv"], 12.0, delta=0.05)
        self.assertEqual(worst_line(self.folder), ["smallest margin at bit 2 of burst_wave.txt"])

    def test_worst_margin_late(self):
        write_run(self.folder, sent_bit, count_frame=16, latch=latch_with({2: 0.020, 13: 0.012}))
        self.assertAlmostEqual(run_script(self.folder)[1]["margin_mv"], 12.0, delta=0.05)
        self.assertEqual(worst_line(self.folder), ["smallest margin at bit 13 of burst_wave.txt"])

    def test_margin_at_the_decision_edge(self):
        # Only the 40 ns around the edge nearest mid-bit carry 30 mV, the rest of each bit 5 mV.
        def latch(time):
            offset = (time - TSTART) % TBIT
            near = abs(offset - TBIT / 2) < 20e-9
            return (2 * sent_bit(time, latency=0) - 1) * (0.03 if near else 0.005)
        write_run(self.folder, sent_bit, count_frame=16, latch=latch)
        self.assertAlmostEqual(run_script(self.folder)[1]["margin_mv"], 30.0, delta=0.05)

    def test_wrong_bit_margin_is_negative(self):
        def decision(time):
            bit = sent_bit(time)
            return 1 - bit if abs(time - (TSTART + 7.5 * TBIT)) < 1e-9 else bit
        write_run(self.folder, decision, count_frame=16, latch=latch_with({7: -0.008}))
        figures = run_script(self.folder)[1]
        self.assertEqual(figures["bit_errors"], 1)
        self.assertAlmostEqual(figures["margin_mv"], -8.0, delta=0.05)

    def test_worst_margin_in_second_phase(self):
        write_run(self.folder, sent_bit, count_frame=16, latch=latch_with({4: 0.020}))
        self.write_second_phase(sent_bit, latch=latch_with({9: 0.011}))
        self.assertAlmostEqual(run_script(self.folder)[1]["margin_mv"], 11.0, delta=0.05)
        self.assertEqual(worst_line(self.folder), ["smallest margin at bit 9 of burst_wave_phase.txt"])

    def test_worst_margin_in_first_phase(self):
        write_run(self.folder, sent_bit, count_frame=16, latch=latch_with({4: 0.011}))
        self.write_second_phase(sent_bit, latch=latch_with({9: 0.020}))
        self.assertAlmostEqual(run_script(self.folder)[1]["margin_mv"], 11.0, delta=0.05)
        self.assertEqual(worst_line(self.folder), ["smallest margin at bit 4 of burst_wave.txt"])

    def test_missing_latch_column_fails(self):
        write_run(self.folder, sent_bit, count_frame=16)
        path = os.path.join(self.folder, "burst_wave.txt")
        with open(path) as handle:
            kept = [" ".join(line.split()[:6]) + "\n" for line in handle]
        with open(path, "w") as handle:
            handle.writelines(kept)
        code, figures = run_script(self.folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("margin_mv", figures)

    def test_not_a_number_in_latch_column_fails(self):
        write_run(self.folder, sent_bit, count_frame=16)
        path = os.path.join(self.folder, "burst_wave.txt")
        with open(path) as handle:
            lines = handle.readlines()
        words = lines[1250].split()
        lines[1250] = " ".join(words[:7] + ["nan"]) + "\n"
        with open(path, "w") as handle:
            handle.writelines(lines)
        code, figures = run_script(self.folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("margin_mv", figures)

    def test_ripple_run_without_second_phase_fails(self):
        write_run(self.folder, sent_bit, count_frame=16, ripple=0.1)
        code, figures = run_script(self.folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("bit_errors_phase_minus", figures)

    def test_second_phase_without_ripple_fails(self):
        write_run(self.folder, sent_bit, count_frame=16)
        write_run(self.folder, sent_bit, tstop=18.5e-6, name="burst_wave_phase.txt")
        self.assertNotEqual(run_script(self.folder)[0], 0)

    def test_missing_ripple_parameter_fails(self):
        write_run(self.folder, sent_bit, count_frame=16)
        drop_param(self.folder, "ripple")
        self.assertNotEqual(run_script(self.folder)[0], 0)

    def test_missing_wave_fails(self):
        write_run(self.folder, sent_bit, count_frame=1)
        os.remove(os.path.join(self.folder, "burst_wave.txt"))
        self.assertNotEqual(run_script(self.folder)[0], 0)

    def test_garbled_line_fails(self):
        write_run(self.folder, sent_bit, count_frame=1)
        with open(os.path.join(self.folder, "burst_wave.txt"), "a") as handle:
            handle.write("2.1e-05 0.0 2.1e-05 nan? 2.1e-05\n")
        self.assertNotEqual(run_script(self.folder)[0], 0)

    def test_count_of_256(self):
        write_run(self.folder, sent_bit, count_frame=256)
        self.assertEqual(run_script(self.folder)[1]["count_ones"], 256)

    def test_no_ready_fails(self):
        write_run(self.folder, sent_bit, count_frame=None)
        self.assertNotEqual(run_script(self.folder)[0], 0)

    def test_late_ready_fails(self):
        write_run(self.folder, sent_bit, count_frame=16, ready=READOUT_FIRST + 0.1e-6)
        self.assertNotEqual(run_script(self.folder)[0], 0)

    def test_stop_bit_zero_fails(self):
        write_run(self.folder, sent_bit, count_frame=16, stop=0)
        self.assertNotEqual(run_script(self.folder)[0], 0)

    def test_frame_cut_short_fails(self):
        write_run(self.folder, sent_bit, count_frame=5, tstop=READOUT_FIRST + 6 * READOUT_PERIOD)
        self.assertNotEqual(run_script(self.folder)[0], 0)

    def test_missing_readout_parameter_fails(self):
        write_run(self.folder, sent_bit, count_frame=1)
        drop_param(self.folder, "readout_period")
        self.assertNotEqual(run_script(self.folder)[0], 0)


if __name__ == "__main__":
    unittest.main()
