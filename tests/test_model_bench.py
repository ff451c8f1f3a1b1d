"""Tests of the model bench's readers of netlists and simulation logs."""
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402


def written(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as out:
        out.write(text)
    return path


class Readers(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_gate_node_extracted_and_schematic(self):
        extracted = written(self.folder.name, "x.spice",
                            ".subckt rfcore a b\nX4 xdet_gate_s n vss rppd\n.ends\n")
        schematic = written(self.folder.name, "s.spice",
                            ".subckt rfcore a b\nXdet lna_out det_p det_n vdd vss detector\n.ends\n"
                            ".subckt other\nX1 xdet_gate_s 0 r\n.ends\n")
        self.assertEqual(model_bench.gate_node(extracted), "xrf.xdet_gate_s")
        self.assertEqual(model_bench.gate_node(schematic), "xrf.xdet.gate_s")

    def test_gate_node_without_rfcore_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.gate_node(written(self.folder.name, "n.spice", ".subckt bbamp a\n.ends\n"))

    def test_printed_takes_the_last_value(self):
        text = "gain_at_temp = 1.5\nnoise_bb1_total = 2.5e-03\nnoise_bb1_total = 3.0e-03\n"
        self.assertEqual(model_bench.printed(text, "noise_bb1_total"), 3.0e-3)
        with self.assertRaises(model_bench.BenchError):
            model_bench.printed(text, "det_step_0")

    def test_columns(self):
        path = written(self.folder.name, "t.txt", "1 2\n3 4\n\n")
        self.assertEqual(model_bench.columns(path, 2), [(1.0, 3.0), (2.0, 4.0)])
        with self.assertRaises(model_bench.BenchError):
            model_bench.columns(written(self.folder.name, "u.txt", "1 2\n3\n"), 2)
        with self.assertRaises(model_bench.BenchError):
            model_bench.columns(written(self.folder.name, "e.txt", "\n"), 2)
        with self.assertRaises(ValueError):
            model_bench.columns(written(self.folder.name, "g.txt", "1 x\n"), 2)

    def test_outside_signoff_fails(self):
        saved = os.environ.pop("SIGNOFF_HEADER", None)
        try:
            with self.assertRaises(model_bench.BenchError):
                model_bench.corner()
        finally:
            if saved is not None:
                os.environ["SIGNOFF_HEADER"] = saved


if __name__ == "__main__":
    unittest.main()


class LogErrorsTest(unittest.TestCase):
    def test_recovered_singular_matrix_passes(self):
        text = ("Warning: singular matrix:  check node xbb.n1\n\n"
                "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
        self.assertEqual(model_bench.log_errors(text), [])

    def test_unresolved_singular_matrix_fails(self):
        text = "Warning: singular matrix:  check node xbb.n1\nop simulation(s) aborted\n"
        self.assertEqual(len(model_bench.log_errors(text)), 1)

    def test_error_and_transient_op_fail(self):
        text = "Error: no such vector\nNote: transient op started\n"
        self.assertEqual(len(model_bench.log_errors(text)), 2)

