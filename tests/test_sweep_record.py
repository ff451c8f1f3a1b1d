"""Known-answer tests of the sweep's bit-error rate and sensitivity."""
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_sweep  # noqa: E402
import sweep_record  # noqa: E402

VALUES = """row,where,value,unit,netlist
latch_offset,"tt, 3sigma of 40 samples",{low},mV,extracted
latch_offset,"tt, 3sigma of 40 samples",{high},mV,extracted
latch_offset_systematic,tt,-0.078125,mV,extracted
"""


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


class OffsetRecord(unittest.TestCase):
    def test_header_names_the_offset_and_the_condition(self):
        levels = sweep_record.read_sweep(sweep_text([(-47, 16000, 40), (-46, 16000, 9)]))
        text, _ = sweep_record.record(levels, "hot_low", "tb_model", 0, "params.txt", (-18.96, "values.csv"))
        self.assertTrue(text.startswith("# Model sweep at hot_low with a latch offset of -18.96 mV:"))
        self.assertIn("model bench at ff_hot at 1.08 V", text)
        self.assertIn("3-sigma bound of 40 mismatch samples of the extracted latch (values.csv)", text)


class OffsetBounds(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def bounds(self, text):
        path = os.path.join(self.folder.name, "values.csv")
        with open(path, "w") as out:
            out.write(text)
        return model_sweep.offset_bounds(path)

    def test_known_bounds_in_either_order(self):
        self.assertEqual(self.bounds(VALUES.format(low=-18.96, high=20.41)), (-18.96, 20.41))
        self.assertEqual(self.bounds(VALUES.format(low=20.41, high=-18.96)), (-18.96, 20.41))

    def test_missing_garbled_or_one_sided_fail(self):
        one = "\n".join(VALUES.format(low=-18.96, high=20.41).splitlines()[:2]) + "\n"
        for text in [one, VALUES.format(low="x", high=20.41), VALUES.format(low=2.0, high=20.41),
                     VALUES.format(low=-18.96, high=20.41).replace(",mV,", ",V,"), ""]:
            with self.assertRaises(model_sweep.SweepError):
                self.bounds(text)
        with self.assertRaises(model_sweep.SweepError):
            model_sweep.offset_bounds(os.path.join(self.folder.name, "absent.csv"))


if __name__ == "__main__":
    unittest.main()
