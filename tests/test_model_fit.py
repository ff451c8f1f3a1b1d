"""Known-answer tests of the model bench's fits and its agreement figure."""
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_fit  # noqa: E402

FREQUENCY = [10 ** (3 + k / 40) for k in range(241)]


def first_order(f, corner, gain=1.0):
    return gain / (1 + 1j * f / corner)


def band(f, gain, low, high):
    return gain * (1j * f / low) / (1 + 1j * f / low) / (1 + 1j * f / high)


class Corners(unittest.TestCase):
    def test_low_pass(self):
        response = [first_order(f, 6e6, 27e3) for f in FREQUENCY]
        self.assertAlmostEqual(model_fit.low_pass_corner(FREQUENCY, response) / 6e6, 1, delta=0.01)

    def test_low_pass_half_and_double(self):
        for corner in (3e6, 12e6):
            response = [first_order(f, corner) for f in FREQUENCY]
            self.assertAlmostEqual(model_fit.low_pass_corner(FREQUENCY, response) / corner, 1,
                                   delta=0.01)

    def test_band_pass(self):
        response = [band(f, 5.6, 30e3, 20e6) for f in FREQUENCY]
        gain, low, high = model_fit.band_pass(FREQUENCY, response)
        self.assertAlmostEqual(gain, 5.6, delta=0.01)
        self.assertAlmostEqual(low / 30e3, 1, delta=0.01)
        self.assertAlmostEqual(high / 20e6, 1, delta=0.01)

    def test_band_pass_with_close_corners(self):
        for gain, low, high in [(4.6, 50e3, 0.8e6), (5.4, 30e3, 1.1e6), (2.0, 100e3, 0.4e6)]:
            response = [band(f, gain, low, high) for f in FREQUENCY]
            fitted = model_fit.band_pass(FREQUENCY, response)
            for value, known in zip(fitted, (gain, low, high)):
                self.assertAlmostEqual(value / known, 1, delta=0.002)

    def test_band_pass_off_the_range_or_not_a_band_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.band_pass(FREQUENCY, [band(f, 5.6, 300, 20e6) for f in FREQUENCY])
        with self.assertRaises(model_fit.FitError):
            model_fit.band_pass(FREQUENCY, [first_order(f, 1e6) for f in FREQUENCY])

    def test_inverting_stage_fails(self):
        response = [band(f, -5.6, 30e3, 20e6) for f in FREQUENCY]
        with self.assertRaises(model_fit.FitError):
            model_fit.band_pass(FREQUENCY, response)

    def test_high_pass(self):
        response = [band(f, 1.0, 30e3, 1e12) for f in FREQUENCY]
        self.assertAlmostEqual(model_fit.high_pass_corner(FREQUENCY, response) / 30e3, 1, delta=0.01)

    def test_no_crossing_fails(self):
        response = [first_order(f, 1e12) for f in FREQUENCY]
        with self.assertRaises(model_fit.FitError):
            model_fit.low_pass_corner(FREQUENCY, response)

    def test_short_or_broken_response_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.low_pass_corner(FREQUENCY[:2], [1, 1])
        with self.assertRaises(model_fit.FitError):
            model_fit.low_pass_corner(FREQUENCY[:3], [1, float("nan"), 1])


class Noise(unittest.TestCase):
    GRID = [10 ** (1 + k / 100) for k in range(1001)]

    def lorentzian(self, sigma, corner):
        plateau = 2 * sigma ** 2 / (math.pi * corner)
        return [math.sqrt(plateau / (1 + (f / corner) ** 2)) for f in self.GRID]

    def test_first_order_process(self):
        # a high-pass far below the corner leaves the process whole
        rms, corner = model_fit.noise_process(self.GRID, self.lorentzian(1e-3, 10e6), 1.0)
        self.assertAlmostEqual(rms / 1e-3, 1, delta=0.01)
        self.assertAlmostEqual(corner / 10e6, 1, delta=0.02)

    def test_high_pass_at_the_corner_halves_the_variance(self):
        # the weighted variance is s^2 fc / (fc + fl)
        rms, _ = model_fit.noise_process(self.GRID, self.lorentzian(1e-3, 1e5), 1e5)
        self.assertAlmostEqual(rms / (1e-3 / math.sqrt(2)), 1, delta=0.01)

    def test_zero_or_broken_spectrum_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.noise_process(self.GRID, [0.0] * len(self.GRID), 3e4)
        with self.assertRaises(model_fit.FitError):
            model_fit.noise_process(self.GRID[:5], [1e-9, float("nan"), 1e-9, 1e-9, 1e-9], 3e4)
        with self.assertRaises(model_fit.FitError):
            model_fit.noise_process(self.GRID[:1], [1e-9], 3e4)


class Agreement(unittest.TestCase):
    def test_known_difference(self):
        worst, bit = model_fit.agreement_db([0.020, -0.004], [0.020, -0.002])
        self.assertAlmostEqual(worst, 20 * math.log10(2), places=6)
        self.assertEqual(bit, 1)

    def test_worst_in_both_orders(self):
        first, bit_first = model_fit.agreement_db([0.03, 0.02], [0.02, 0.02])
        second, bit_second = model_fit.agreement_db([0.02, 0.03], [0.02, 0.02])
        self.assertAlmostEqual(first, second)
        self.assertEqual((bit_first, bit_second), (0, 1))

    def test_model_low_or_high_reads_the_same(self):
        low, _ = model_fit.agreement_db([0.01], [0.02])
        high, _ = model_fit.agreement_db([0.04], [0.02])
        self.assertAlmostEqual(low, high)

    def test_opposite_sign_disagrees(self):
        worst, bit = model_fit.agreement_db([0.02, 0.004], [0.02, -0.004])
        self.assertEqual((worst, bit), (model_fit.DISAGREE_DB, 1))

    def test_uneven_or_empty_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.agreement_db([0.02], [0.02, 0.01])
        with self.assertRaises(model_fit.FitError):
            model_fit.agreement_db([], [])


class Reading(unittest.TestCase):
    def test_samples(self):
        text = ("sample 0 bit 1 bb1_mv 20.5 lat_mv 90.0\n"
                "sample 1 bit 0 bb1_mv -4.25 lat_mv -30.0\n")
        self.assertEqual(model_fit.mid_bit_samples(text), [0.0205, -0.00425])

    def test_samples_out_of_order_or_missing_fail(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.mid_bit_samples("sample 1 bit 1 bb1_mv 20.5 lat_mv 90.0\n")
        with self.assertRaises(model_fit.FitError):
            model_fit.mid_bit_samples("model run complete\n")

    def test_count(self):
        self.assertEqual(model_fit.printed_count("count_ones_256 = 128\n", "count_ones_256"), 128)
        self.assertEqual(model_fit.printed_count(
            "count_ones_256 = 131 (expected 104 to 152, margin 21)\n", "count_ones_256"), 131)
        with self.assertRaises(model_fit.FitError):
            model_fit.printed_count("count_ones_256 = x\n", "count_ones_256")
        with self.assertRaises(model_fit.FitError):
            model_fit.printed_count("count_ones_256 = 1\ncount_ones_256 = 2\n", "count_ones_256")

    def test_level_errors(self):
        text = ("sweep pin_dbm -47.0 bits 16000 errors 40\n"
                "sweep pin_dbm -46.0 bits 16000 errors 9\nmodel run complete\n")
        self.assertEqual(model_fit.level_errors(text, -46.0), (16000, 9))
        self.assertEqual(model_fit.level_errors(text, -47.0), (16000, 40))

    def test_level_errors_missing_twice_or_impossible_fail(self):
        for text in ["sweep pin_dbm -47.0 bits 16000 errors 40\n",
                     "sweep pin_dbm -46.0 bits 16000 errors 9x\n",
                     "sweep pin_dbm -46.0 bits 16000 errors 9\nsweep pin_dbm -46.0 bits 16000 errors 9\n",
                     "sweep pin_dbm -46.0 bits 16 errors 17\n",
                     "sweep pin_dbm -46.0 bits 0 errors 0\n"]:
            with self.assertRaises(model_fit.FitError):
                model_fit.level_errors(text, -46.0)

    def test_worse_errors_in_both_orders(self):
        self.assertEqual(model_fit.worse_errors((16000, 5), (16000, 9)), (16000, 9))
        self.assertEqual(model_fit.worse_errors((16000, 9), (16000, 5)), (16000, 9))
        with self.assertRaises(model_fit.FitError):
            model_fit.worse_errors((16000, 5), (8000, 9))

    def test_parameters_refuse_bad_values(self):
        params = model_fit.Parameters()
        with self.assertRaises(model_fit.FitError):
            params.set("gain db", 1.0)
        with self.assertRaises(model_fit.FitError):
            params.set("gain_db_0", float("nan"))
        params.set("gain_db_0", 24.5)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            params.write(path, "test")
            self.assertIn("gain_db_0 24.5\n", open(path).read())

    def test_interpolate(self):
        self.assertAlmostEqual(model_fit.interpolate([0, 10], [1, 3], 2.5), 1.5)
        self.assertEqual(model_fit.interpolate([0, 10], [1, 3], -5), 1)
        self.assertEqual(model_fit.interpolate([0, 10], [1, 3], 50), 3)
        with self.assertRaises(model_fit.FitError):
            model_fit.interpolate([], [], 1)


if __name__ == "__main__":
    unittest.main()
