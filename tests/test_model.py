"""The model's own tests: its equations, planted errors that the agreement figure must see,
and parameter files that must be refused."""
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SOURCES = [os.path.join(ROOT, "model", "moswur_model.sv"), os.path.join(ROOT, "rtl", "test_controller.sv")]


def compile_bench(folder, bench):
    binary = os.path.join(folder, bench + ".vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary] + SOURCES
                   + [os.path.join(ROOT, "model", bench + ".sv")], check=True, capture_output=True)
    return binary


def run(binary, params, *arguments):
    return subprocess.run(["vvp", "-n", binary, f"+params={params}"] + list(arguments),
                          capture_output=True, text=True)


def transistor_samples():
    with open(os.path.join(CASES, "model_transistor_tt.txt")) as lines:
        return [float(line) / 1000 for line in lines if line.strip() and not line.startswith("#")]


def edited_params(folder, name, edit):
    """A copy of the tt parameters with edit(name, value) applied to each line."""
    path = os.path.join(folder, name)
    with open(os.path.join(CASES, "model_params_tt.txt")) as source, open(path, "w") as out:
        for line in source:
            fields = line.split()
            if len(fields) == 2 and not line.startswith("#"):
                line = f"{fields[0]} {edit(fields[0], float(fields[1])):.9g}\n"
            out.write(line)
    return path


class ModelTests(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.bench = compile_bench(cls.folder.name, "tb_model")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def agreement(self, params):
        result = run(self.bench, params, "+mode=samples")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        samples = model_fit.mid_bit_samples(result.stdout)[:4]
        return model_fit.agreement_db(samples, transistor_samples())[0]

    def test_equations(self):
        binary = compile_bench(self.folder.name, "tb_model_equations")
        result = run(binary, os.path.join(CASES, "model_params_known.txt"))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("model equation checks: 19 checks, 0 failures", result.stdout)

    def test_recorded_agreement(self):
        self.assertLess(self.agreement(os.path.join(CASES, "model_params_tt.txt")), 0.2)

    def test_detector_law_3_db_high_moves_agreement(self):
        nominal = self.agreement(os.path.join(CASES, "model_params_tt.txt"))
        params = edited_params(self.folder.name, "law.txt", lambda name, value:
                               value * 10 ** (3 / 20) if name.startswith("det_out_") else value)
        self.assertGreaterEqual(self.agreement(params) - nominal, 2.5)

    def test_detector_law_3_db_low_moves_agreement(self):
        nominal = self.agreement(os.path.join(CASES, "model_params_tt.txt"))
        params = edited_params(self.folder.name, "law_low.txt", lambda name, value:
                               value / 10 ** (3 / 20) if name.startswith("det_out_") else value)
        self.assertGreaterEqual(self.agreement(params) - nominal, 2.5)

    def test_coupling_corner_doubled_fails_agreement(self):
        params = edited_params(self.folder.name, "corner.txt", lambda name, value:
                               2 * value if name == "bb1_low_hz" else value)
        self.assertGreater(self.agreement(params), 1.5)

    def test_coupling_corner_halved_fails_agreement(self):
        params = edited_params(self.folder.name, "corner_half.txt", lambda name, value:
                               value / 2 if name == "bb1_low_hz" else value)
        self.assertGreater(self.agreement(params), 1.5)

    def test_part_offset_adds_to_the_threshold(self):
        params = edited_params(self.folder.name, "threshold.txt", lambda name, value:
                               0.0015 if name == "latch_offset" else value)
        result = run(self.bench, params, "+mode=samples", "+offset_mv=-12.5")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertRegex(result.stdout, r"latch threshold -11\.0000 mV")

    def test_part_offset_sign_moves_the_count(self):
        counts = []
        for offset in ["+offset_mv=2000", "+offset_mv=-2000"]:
            result = run(self.bench, os.path.join(CASES, "model_params_tt.txt"), "+mode=count", offset)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            counts.append(model_fit.printed_count(result.stdout, "count_ones_256"))
        self.assertEqual(counts, [256, 0])

    def refused(self, params, message):
        result = run(self.bench, params, "+mode=samples")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("model run complete", result.stdout)
        self.assertRegex(result.stdout + result.stderr, message)

    def test_missing_file_fails(self):
        self.refused(os.path.join(self.folder.name, "absent.txt"), "cannot open")

    def test_missing_parameter_fails(self):
        params = os.path.join(self.folder.name, "short.txt")
        with open(os.path.join(CASES, "model_params_tt.txt")) as source, open(params, "w") as out:
            out.writelines(line for line in source if not line.startswith("bb1_pole_hz"))
        self.refused(params, "bb1_pole_hz missing")

    def test_garbled_value_fails(self):
        params = os.path.join(self.folder.name, "garbled.txt")
        with open(os.path.join(CASES, "model_params_tt.txt")) as source, open(params, "w") as out:
            out.write(re.sub(r"^(det_pole_hz \S+)$", r"\1x", source.read(), flags=re.M))
        self.refused(params, "not a name and a number")

    def test_unknown_name_fails(self):
        params = os.path.join(self.folder.name, "unknown.txt")
        with open(os.path.join(CASES, "model_params_tt.txt")) as source, open(params, "w") as out:
            out.write(source.read().replace("bb2_pole_hz", "bb2_pole"))
        self.refused(params, "unknown parameter bb2_pole")


if __name__ == "__main__":
    unittest.main()
