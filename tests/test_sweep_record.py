"""Known-answer tests of the sweep's bit-error rate and sensitivity."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sweep_record  # noqa: E402


def sweep_text(rows, complete=True):
    text = "".join(f"sweep pin_dbm {dbm:.1f} bits {bits} errors {errors}\n" for dbm, bits, errors in rows)
    return text + ("model run complete\n" if complete else "")


class Sensitivity(unittest.TestCase):
    def test_known_crossing(self):
        # 1e-2 at -52 dBm and 1e-4 at -51 dBm put 1e-3 half way
        levels = sweep_record.read_sweep(sweep_text([(-52, 10000, 100), (-51, 10000, 1), (-50, 10000, 0)]))
        value, _ = sweep_record.sensitivity(levels)
        self.assertAlmostEqual(value, -51.5, places=6)

    def test_order_of_lines_does_not_matter(self):
        rows = [(-52, 10000, 100), (-51, 10000, 1), (-50, 10000, 0)]
        forward = sweep_record.sensitivity(sweep_record.read_sweep(sweep_text(rows)))
        backward = sweep_record.sensitivity(sweep_record.read_sweep(sweep_text(rows[::-1])))
        self.assertEqual(forward, backward)

    def test_a_miss_above_moves_the_sensitivity_up(self):
        rows = [(-53, 10000, 100), (-52, 10000, 1), (-51, 10000, 100), (-50, 10000, 1)]
        value, _ = sweep_record.sensitivity(sweep_record.read_sweep(sweep_text(rows)))
        self.assertAlmostEqual(value, -50.5, places=6)

    def test_zero_errors_count_as_half_an_error(self):
        # 1e-2 at -52 and 0.5/10000 at -51: log10 falls from -2 to -4.301
        levels = sweep_record.read_sweep(sweep_text([(-52, 10000, 100), (-51, 10000, 0)]))
        value, _ = sweep_record.sensitivity(levels)
        self.assertAlmostEqual(value, -52 + 1 / 2.30103, places=4)

    def test_out_of_range(self):
        every = sweep_record.read_sweep(sweep_text([(-52, 1000, 0), (-51, 1000, 0)]))
        self.assertIsNone(sweep_record.sensitivity(every)[0])
        none = sweep_record.read_sweep(sweep_text([(-52, 1000, 500), (-51, 1000, 400)]))
        self.assertIsNone(sweep_record.sensitivity(none)[0])

    def test_broken_logs_fail(self):
        for text in [sweep_text([(-52, 1000, 1), (-51, 1000, 0)], complete=False),
                     sweep_text([(-52, 1000, 1)]),
                     sweep_text([(-52, 1000, 1), (-51, 1000, 0)]).replace("errors 0", "errors x"),
                     sweep_text([(-52, 1000, 1), (-51, 0, 0)]),
                     sweep_text([(-52, 1000, 1), (-52, 1000, 0)])]:
            with self.assertRaises(sweep_record.RecordError):
                sweep_record.read_sweep(text)


if __name__ == "__main__":
    unittest.main()
