"""Known-answer tests of the figures that the datasheet computes."""
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


class Temperature(unittest.TestCase):
    def test_known_variation(self):
        points = datasheet.read_temperature(case("datasheet_temperature_known.txt"))
        self.assertAlmostEqual(datasheet.variation(points["divider"]), 0.7, places=9)
        self.assertAlmostEqual(datasheet.variation(points["held"]), 2.0, places=9)

    def test_variation_in_either_order(self):
        rising = [(-40, 23.0, 0.8), (125, 24.5, 0.8)]
        falling = [(-40, 24.5, 0.8), (125, 23.0, 0.8)]
        self.assertAlmostEqual(datasheet.variation(rising), 1.5)
        self.assertAlmostEqual(datasheet.variation(falling), 1.5)

    def test_bad_files_fail(self):
        for name in ["datasheet_temperature_moving_hold.txt", "datasheet_temperature_short_range.txt",
                     "datasheet_temperature_garbled.txt", "datasheet_missing.txt"]:
            with self.assertRaises(datasheet.DatasheetError, msg=name):
                datasheet.read_temperature(case(name))

    def test_missing_bias_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "temperature.txt")
            write(path, "divider -40 24.0 0.78\ndivider 125 23.8 0.80\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_temperature(path)


class Frequency(unittest.TestCase):
    def test_known_band(self):
        rows = datasheet.read_frequency(case("datasheet_frequency_known.txt"))
        low, high = datasheet.match_band(rows)
        self.assertAlmostEqual(low, 855e6, delta=1)
        self.assertAlmostEqual(high, 882.5e6, delta=1)
        self.assertAlmostEqual(datasheet.interpolate(rows, 2, 868e6), -26.8, places=9)
        self.assertAlmostEqual(datasheet.interpolate(rows, 1, 868e6), 24.9, places=9)

    def test_band_beyond_the_sweep(self):
        rows = [(850e6, 24, -12.0), (868e6, 25, -20.0), (890e6, 24, -11.0)]
        self.assertEqual(datasheet.match_band(rows), (None, None))

    def test_unmatched_centre(self):
        rows = [(850e6, 24, -20.0), (868e6, 25, -8.0), (890e6, 24, -20.0)]
        self.assertIsNone(datasheet.match_band(rows))

    def test_bad_files_fail(self):
        for name in ["datasheet_frequency_garbled.txt", "datasheet_missing.txt"]:
            with self.assertRaises(datasheet.DatasheetError, msg=name):
                datasheet.read_frequency(case(name))
        rows = datasheet.read_frequency(case("datasheet_frequency_known.txt"))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.interpolate(rows, 2, 900e6)


class Sweep(unittest.TestCase):
    def test_known_record(self):
        command, levels, sensitivity = datasheet.read_sweep_record(case("datasheet_sweep_tt.md"), "tt")
        self.assertIn("tb_model", command)
        self.assertEqual(levels[0], (-56.0, 10000, 2000))
        self.assertEqual(len(levels), 4)
        self.assertAlmostEqual(sensitivity, -53.0, places=2)

    def test_bad_records_fail(self):
        for name, corner in [("datasheet_sweep_tt.md", "ff_hot"), ("datasheet_sweep_failed.md", "tt"),
                             ("datasheet_sweep_exit_status.md", "tt"), ("datasheet_sweep_edited.md", "tt"),
                             ("datasheet_sweep_moved.md", "tt"), ("datasheet_missing.md", "tt")]:
            with self.assertRaises(datasheet.DatasheetError, msg=name):
                datasheet.read_sweep_record(case(name), corner)


    def test_part_offset(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sweep_hot_low_offset_low.md")
            with open(path, "w") as out:
                out.write("# Model sweep at hot_low with a latch offset of -23.30 mV: bit-error rate\n")
            self.assertEqual(datasheet.record_offset(path), -23.3)
            with open(path, "w") as out:
                out.write("# Model sweep at hot_low with a latch offset of +24.71 mV: bit-error rate\n")
            self.assertEqual(datasheet.record_offset(path), 24.71)
            self.assertRaises(datasheet.DatasheetError, datasheet.record_offset, case("datasheet_sweep_tt.md"))


class Results(unittest.TestCase):
    def test_known_table_and_margins(self):
        rows = datasheet.read_table(case("datasheet_table.md"))
        self.assertEqual(len(rows), 6)
        margins = [None if row["worst"] is None else datasheet.margin(row["bounds"], row["worst"])
                   for row in rows]
        for got, want in zip(margins, [5.0, 0.8, 1.0, 18.6, -1.0, None]):
            if want is None:
                self.assertIsNone(got)
            else:
                self.assertAlmostEqual(got, want, places=9)

    def test_two_sided_margin_in_both_orders(self):
        bounds = datasheet.limit_bounds("at least 12, at most 20")
        self.assertEqual(bounds, (12.0, 20.0))
        self.assertAlmostEqual(datasheet.margin(bounds, 13), 1.0)
        self.assertAlmostEqual(datasheet.margin(bounds, 19), 1.0)
        self.assertAlmostEqual(datasheet.margin(bounds, 18), 2.0)
        self.assertAlmostEqual(datasheet.margin(bounds, 22), -2.0)

    def test_bad_limits_and_tables_fail(self):
        for text in ["", "about 18", "at least x"]:
            with self.assertRaises(datasheet.DatasheetError, msg=text):
                datasheet.limit_bounds(text)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "table.md")
            write(path, "| Row | Limit |\n|---|---|\n| gain | at least 18 |\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_table(path)
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_table(os.path.join(folder, "none.md"))

    def test_values_by_corner(self):
        values = datasheet.read_values(case("datasheet_values.csv"))
        table = {row: {corner: datasheet.corner_cell(found) for corner, found in corners.items()}
                 for row, corners in datasheet.by_corner(values)}
        self.assertEqual(table["gain"], {"tt": "24.9", "ss_cold": "23.1", "ff_hot": "25.7"})
        self.assertEqual(table["gain_variation"], {"tt": "0.22 to 0.4 (3 runs)"})
        self.assertEqual(table["supply_rejection_mismatch"], {"tt": "21.6 to 33.1 (2 runs)"})
        self.assertEqual(table["latch_offset"], {"tt": "-21.4 and 21.3 (3sigma of 40 samples)"})
        self.assertEqual(datasheet.corner_cell([]), "")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(case("datasheet_values_unknown_corner.csv"))


class Runs(unittest.TestCase):
    def test_deck_params_last_wins(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.sp")
            write(path, "title\n.temp 27\n.param vdd=1.2\n.param pin_dbm=-45 ripple_vpp=0\n"
                        ".param vdd=1.08\n.param ripple_vpp=0.1\n")
            params = datasheet.deck_params(path)
            self.assertEqual((params["temp"], params["vdd"], params["pin_dbm"], params["ripple_vpp"]),
                             (27.0, 1.08, -45.0, 0.1))

    def test_block_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.netlist_words(folder)
            self.assertIsNone(datasheet.block_netlist(folder, "rfcore"))
            write(os.path.join(folder, "netlists", "rfcore.schematic.spice"), "")
            self.assertEqual(datasheet.block_netlist(folder, "rfcore"), "schematic")
            self.assertEqual(datasheet.netlist_words(folder), "schematic, no block extracted")
            write(os.path.join(folder, "netlists", "rfcore.spice"), "")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.block_netlist(folder, "rfcore")
            os.remove(os.path.join(folder, "netlists", "rfcore.schematic.spice"))
            self.assertEqual(datasheet.block_netlist(folder, "rfcore"), "extracted")
            self.assertEqual(datasheet.netlist_words(folder),
                             "extracted rfcore, the other blocks from their schematics")
            write(os.path.join(folder, "netlists", "latch.spice"), "")
            self.assertEqual(datasheet.netlist_words(folder),
                             "extracted rfcore and latch, the other blocks from their schematics")

    def burst(self, root, name, vdd, ripple, pin, clk_lead=0):
        run = os.path.join(root, name)
        readout = int(ripple == 0 and clk_lead == 0)
        write(os.path.join(run, "burst_params.txt"),
              f"tstart 2E-06\ntbit 1E-06\ntclk 2.5E-07\nclk_lead {clk_lead}\nvdd {vdd}\nripple {ripple}\n"
              f"readout {readout}\nreadout_first 1.96E-05\nreadout_period 1.25E-06\nbits 1010\n")
        write(os.path.join(run, "run.sp"), f"title\n.param vdd={vdd}\n.param pin_dbm={pin}\n")
        write(os.path.join(run, "burst_wave.txt"), "")
        return run

    def test_burst_run_choice(self):
        with tempfile.TemporaryDirectory() as root:
            self.burst(root, "tt_pin_dbm_-45.0_ripple_vpp_0.0_vdd_1.08", 1.08, 0, -45.0)
            self.burst(root, "ff_hot_pin_dbm_-45.0_ripple_vpp_0.0", 1.2, 0, -45.0)
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.find_burst_run(root)
            chosen = self.burst(root, "tt_pin_dbm_-45.0_ripple_vpp_0.0", 1.2, 0, -45.0)
            self.assertEqual(datasheet.find_burst_run(root), chosen)
            self.burst(root, "tt", 1.2, 0, -45.0)
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.find_burst_run(root)
        with tempfile.TemporaryDirectory() as root:
            self.burst(root, "tt_pin_dbm_-51.0_ripple_vpp_0.0", 1.2, 0, -51.0)
            self.burst(root, "tt_pin_dbm_-42.0_ripple_vpp_0.1", 1.2, 0.1, -42.0)
            self.burst(root, "tt_clk_lead_1.245e-07_pin_dbm_-45.0", 1.2, 0, -45.0, clk_lead=1.245e-07)
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.find_burst_run(root)

    def test_smallest_margin_in_both_orders(self):
        self.assertEqual(datasheet.smallest_margin([0.12, 0.05, 0.09]), (1, 0.05))
        self.assertEqual(datasheet.smallest_margin([0.09, 0.05, 0.12][::-1]), (1, 0.05))
        self.assertEqual(datasheet.smallest_margin([0.05, 0.12]), (0, 0.05))
        self.assertEqual(datasheet.smallest_margin([0.12, -0.01]), (1, -0.01))
        self.assertEqual(datasheet.smallest_margin([0.03, 0.03]), (0, 0.03))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.smallest_margin([])

    def test_supply_currents(self):
        with tempfile.TemporaryDirectory() as root:
            burst = os.path.join(root, "spec", "burst")
            write(os.path.join(burst, "ss_cold_pin_dbm_-45.0", "run.sp"),
                  ".temp -40\n.param vdd=1.08\n.param pin_dbm=-45.0 ripple_vpp=0 clk_lead=0\n")
            write(os.path.join(burst, "ss_cold_pin_dbm_-45.0", "run.log"), "supply_ua = 1.76e+02\n")
            write(os.path.join(burst, "tt_pin_dbm_-45.0", "run.sp"),
                  ".temp 27\n.param vdd=1.2\n.param pin_dbm=-45.0 ripple_vpp=0 clk_lead=0\n")
            write(os.path.join(burst, "tt_pin_dbm_-45.0", "run.log"), "x\nsupply_ua = 2.8457e+02\nend\n")
            rows = datasheet.supply_currents(root)
            self.assertEqual([(row[0], row[2]) for row in rows], [("tt", 284.57), ("ss_cold", 176.0)])
            write(os.path.join(burst, "tt_pin_dbm_-42.0_ripple_vpp_0.1", "run.sp"),
                  ".temp 27\n.param vdd=1.2\n.param pin_dbm=-42.0 ripple_vpp=0.1 clk_lead=0\n")
            write(os.path.join(burst, "tt_pin_dbm_-42.0_ripple_vpp_0.1", "run.log"), "supply_ua = 275.6\n")
            write(os.path.join(burst, "tt_pin_dbm_-51.0", "run.sp"),
                  ".temp 27\n.param vdd=1.2\n.param pin_dbm=-51.0 ripple_vpp=0 clk_lead=0\n")
            write(os.path.join(burst, "tt_pin_dbm_-51.0", "run.log"), "supply_ua = 282.2\n")
            write(os.path.join(burst, "tt_clk_lead_1.245e-07_pin_dbm_-45.0", "run.sp"),
                  ".temp 27\n.param vdd=1.2\n.param pin_dbm=-45.0 ripple_vpp=0 clk_lead=0\n.param clk_lead=1.245e-07\n")
            write(os.path.join(burst, "tt_clk_lead_1.245e-07_pin_dbm_-45.0", "run.log"), "supply_ua = 283.1\n")
            rows = datasheet.supply_currents(root)
            self.assertEqual([row[2] for row in rows], [284.57, 282.2, 283.1, 275.6, 176.0])
            self.assertEqual(rows[2][1]["clk_lead"], 1.245e-07)
            write(os.path.join(burst, "tt_clk_lead_1.245e-07_pin_dbm_-45.0", "run.sp"),
                  ".temp 27\n.param vdd=1.2\n.param pin_dbm=-45.0 ripple_vpp=0\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.supply_currents(root)
            os.remove(os.path.join(burst, "tt_clk_lead_1.245e-07_pin_dbm_-45.0", "run.sp"))
            os.remove(os.path.join(burst, "tt_clk_lead_1.245e-07_pin_dbm_-45.0", "run.log"))
            os.rmdir(os.path.join(burst, "tt_clk_lead_1.245e-07_pin_dbm_-45.0"))
            write(os.path.join(burst, "tt_pin_dbm_-45.0", "run.log"), "supply_ua = 2.8e+02\nsupply_ua = 3e+02\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.supply_currents(root)
            write(os.path.join(burst, "tt_pin_dbm_-45.0", "run.log"), "no current\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.supply_currents(root)
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.supply_currents(root)


class Text(unittest.TestCase):
    def test_figure_text(self):
        self.assertEqual(datasheet.figure_text(16.0), "16")
        self.assertEqual(datasheet.figure_text(24.854), "24.9")
        self.assertEqual(datasheet.figure_text(0.72503), "0.725")
        self.assertEqual(datasheet.figure_text(-1.25), "-1.25")

    def test_readme_sections(self):
        text = "# Title\n\nIntro.\n\n## Ports\n\n| a |\n\n## Files\n\nrest\n"
        self.assertEqual(datasheet.readme_intro(text), "Intro.")
        self.assertEqual(datasheet.readme_section(text, "Ports"), "| a |")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.readme_section(text, "Test controller")


if __name__ == "__main__":
    unittest.main()
